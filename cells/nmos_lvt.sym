v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=nmos
format="@name @pinlist nmos_lvt l=@l nfin=@nfin"
template="name=N1 l=20n nfin=2"
}
V {}
S {}
E {}
L 4 0 -20 0 20 {}
L 4 5 -15 5 15 {}
L 4 5 -10 20 -10 {}
L 4 20 -30 20 -10 {}
L 4 5 10 20 10 {}
L 4 20 10 20 30 {}
L 4 -20 0 0 0 {}
L 4 5 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} 25 -25 0 0 0.15 0.15 {}
T {nmos_lvt nfin=@nfin l=@l} 25 5 0 0 0.15 0.15 {}
