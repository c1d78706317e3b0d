v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist twin_cell"
template="name=x1"
spice_sym_def="* twin_cell: subckt rendered from latchmargin/cells/twin_cell.spice.j2"
}
V {}
S {}
E {}
B 4 -80 -90 80 90 {}
L 4 100 -70 80 -70 {}
T {WBL_A} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=WBL_A dir=inout}
L 4 100 -50 80 -50 {}
T {WBLB_A} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=WBLB_A dir=inout}
L 4 100 -30 80 -30 {}
T {RBL_A} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=RBL_A dir=inout}
L 4 -100 -70 -80 -70 {}
T {WWL_A} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=WWL_A dir=in}
L 4 -100 -50 -80 -50 {}
T {RWL_A} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=RWL_A dir=in}
L 4 100 -10 80 -10 {}
T {WBL_B} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=WBL_B dir=inout}
L 4 100 10 80 10 {}
T {WBLB_B} 75 4 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=WBLB_B dir=inout}
L 4 100 30 80 30 {}
T {RBL_B} 75 24 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=RBL_B dir=inout}
L 4 -100 -30 -80 -30 {}
T {WWL_B} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=WWL_B dir=in}
L 4 -100 -10 -80 -10 {}
T {RWL_B} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=RWL_B dir=in}
L 4 -100 10 -80 10 {}
T {T} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=T dir=in}
L 4 100 50 80 50 {}
T {VSSA} 75 44 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=VSSA dir=inout}
L 4 100 70 80 70 {}
T {VSSB} 75 64 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=VSSB dir=inout}
L 4 0 -110 0 -90 {}
T {VDD} -12 -86 0 0 0.2 0.2 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
L 4 0 110 0 90 {}
T {VSS} -12 74 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {@symname} -70 -120 0 0 0.3 0.3 {}
T {@name} -70 125 0 0 0.2 0.2 {}
