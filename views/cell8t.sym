v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist cell8t"
template="name=x1"
spice_sym_def="* cell8t: subckt rendered from latchmargin/cells/cell8t.spice.j2"
}
V {}
S {}
E {}
B 4 -80 -40 80 40 {}
L 4 100 -20 80 -20 {}
T {WBL} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=WBL dir=inout}
L 4 100 0 80 0 {}
T {WBLB} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=WBLB dir=inout}
L 4 100 20 80 20 {}
T {RBL} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=RBL dir=inout}
L 4 -100 -20 -80 -20 {}
T {WWL} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WWL dir=in}
L 4 -100 0 -80 0 {}
T {RWL} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RWL dir=in}
L 4 0 -60 0 -40 {}
T {VDD} -12 -36 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 60 0 40 {}
T {VSS} -12 24 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -70 -70 0 0 0.3 0.3 {}
T {@name} -70 75 0 0 0.2 0.2 {}
