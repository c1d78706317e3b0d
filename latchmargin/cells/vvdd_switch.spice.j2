{# Per-column virtual-supply switch of the 10T column, with its driver.

   WA (write assist: high while the column is written) -> inv1 -> WAB -> inv2 -> WAD

         VDD               VDD
          |                 |
   WAD --| header     VSS --| keeper (always on, long: weak)
          |                 |
        VVDD --------------+------------------- the column's pull-ups
          |
          +--| level (pfet, gate = drain = LV: a diode, VVDD sits about |Vtp| above LV)
          |
         LV
          |
   WAD --| collapse (nfet)
          |
         VSS
  Outside a write the header ties VVDD to VDD. During a write the header is off and the collapse path (a
  diode-connected pfet in series with the enable nfet) pulls VVDD down to where its current equals the
  keeper's: roughly one |Vtp| plus the overdrive the keeper forces. The column's cells lose pull-up strength
  (the written one flips at a higher bitline voltage) while the unselected ones keep a supply well above
  their retention voltage. The keeper also sources the written cell's pull-up current during the flip, so
  VVDD cannot float down. Sizes: sizes.yaml vvdd_switch. #}
.subckt vvdd_switch WA VVDD VDD VSS
{% set s = sizes.vvdd_switch %}
Xinv1p WAB WA  VDD VDD {{pfet}} w={{ 2 * s.drv.w }} l={{s.drv.l}}
Xinv1n WAB WA  VSS VSS {{nfet}} w={{s.drv.w}} l={{s.drv.l}}
Xinv2p WAD WAB VDD VDD {{pfet}} w={{ 2 * s.drv.w }} l={{s.drv.l}}
Xinv2n WAD WAB VSS VSS {{nfet}} w={{s.drv.w}} l={{s.drv.l}}
Xheader   VVDD WAD VDD  VDD {{pfet}} w={{s.header.w}} l={{s.header.l}}
Xkeeper   VVDD VSS VDD  VDD {{pfet}} w={{s.keeper.w}} l={{s.keeper.l}}
Xlevel    LV   LV  VVDD VDD {{pfet}} w={{s.level.w}} l={{s.level.l}}
Xcollapse LV   WAD VSS  VSS {{nfet}} w={{s.collapse.w}} l={{s.collapse.l}}
.ends vvdd_switch
