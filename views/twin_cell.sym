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
B 4 -80 -70 80 70 {}
L 4 100 -50 80 -50 {}
T {WBL_A} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=WBL_A dir=inout}
L 4 100 -30 80 -30 {}
T {WBLB_A} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=WBLB_A dir=inout}
L 4 100 -10 80 -10 {}
T {RBL_A} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=RBL_A dir=inout}
L 4 -100 -50 -80 -50 {}
T {WWL_A} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=WWL_A dir=in}
L 4 -100 -30 -80 -30 {}
T {RWL_A} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=RWL_A dir=in}
L 4 100 10 80 10 {}
T {WBL_B} 75 4 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=WBL_B dir=inout}
L 4 100 30 80 30 {}
T {WBLB_B} 75 24 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=WBLB_B dir=inout}
L 4 100 50 80 50 {}
T {RBL_B} 75 44 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=RBL_B dir=inout}
L 4 -100 -10 -80 -10 {}
T {WWL_B} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=WWL_B dir=in}
L 4 -100 10 -80 10 {}
T {RWL_B} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=RWL_B dir=in}
L 4 -100 30 -80 30 {}
T {TA2B} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=TA2B dir=in}
L 4 -100 50 -80 50 {}
T {TB2A} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=TB2A dir=in}
L 4 0 -90 0 -70 {}
T {VDD} -12 -66 0 0 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
L 4 0 90 0 70 {}
T {VSS} -12 54 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} -70 -100 0 0 0.3 0.3 {}
T {@name} -70 105 0 0 0.2 0.2 {}
