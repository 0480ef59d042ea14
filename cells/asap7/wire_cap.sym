v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=capacitor
format="@spiceprefix@name @pinlist \{0.15f*cscale*@factor \}"
template="name=C1 factor=1"
}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -10 -5 10 -5 {}
L 4 -10 5 10 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {wire @factor} 15 -5 0 0 0.15 0.15 {}
