{# Twin register-file cell: two 8T halves (file A, file B) and a transfer pair.
   Each half: INVa (input D, output Q), INVb (input Q, output QB), feedback nfet fb (QB -> D, gate VDD),
   write access on Q/QB, read stack gated by Q.  Transfer A->B: xfer nfet from A.QB to B.D, gate TA2B;
   it overpowers B's fb, B's INVa flips Q_B to A's Q, INVb follows, and fb agrees again when TA2B falls.
   A only sees a load on its strongly driven QB node, so it stays undisturbed.

     A:  D_A -[INVa]- Q_A -[INVb]- QB_A -+-[fb]- D_A
                                         |
                                      [xfer TA2B]            (and mirror: QB_B -[xfer TB2A]- D_A)
                                         |
     B:  D_B -[INVa]- Q_B -[INVb]- QB_B -[fb]- D_B  #}
{% set s = sizes.cell8t %}{% set t = sizes.twin %}
.subckt twin_half WBL WBLB RBL WWL RWL D QB VDD VSS
Xpua Q  D  VDD VDD {{pfet}} w={{s.pu.w}} l={{s.pu.l}}
Xpda Q  D  VSS VSS {{nfet}} w={{s.pd.w}} l={{s.pd.l}}
Xpub QB Q  VDD VDD {{pfet}} w={{s.pu.w}} l={{s.pu.l}}
Xpdb QB Q  VSS VSS {{nfet}} w={{s.pd.w}} l={{s.pd.l}}
Xfb  QB VDD D VSS {{nfet}} w={{t.fb.w}} l={{t.fb.l}}
Xacc1 WBL  WWL Q  VSS {{nfet}} w={{s.acc.w}} l={{s.acc.l}}
Xacc2 WBLB WWL QB VSS {{nfet}} w={{s.acc.w}} l={{s.acc.l}}
Xrd RS  Q   VSS VSS {{nfet}} w={{s.rd.w}} l={{s.rd.l}}
Xra RBL RWL RS  VSS {{nfet}} w={{s.ra.w}} l={{s.ra.l}}
.ends twin_half

.subckt twin_cell WBL_A WBLB_A RBL_A WWL_A RWL_A WBL_B WBLB_B RBL_B WWL_B RWL_B TA2B TB2A VDD VSS
XA WBL_A WBLB_A RBL_A WWL_A RWL_A D_A QB_A VDD VSS twin_half
XB WBL_B WBLB_B RBL_B WWL_B RWL_B D_B QB_B VDD VSS twin_half
Xa2b QB_A TA2B D_B VSS {{nfet}} w={{t.xfer.w}} l={{t.xfer.l}}
Xb2a QB_B TB2A D_A VSS {{nfet}} w={{t.xfer.w}} l={{t.xfer.l}}
.ends twin_cell
