v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@name @@IN @@OUT @@OUTB @@DVDD @@AVDD @@AVSS lvl_up"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=IN dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=OUT dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=OUTB dir=out}
B 5 -82.5 -12.5 -77.5 -7.5 {name=DVDD dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=AVDD dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=AVSS dir=inout}
T {IN} -55 -36 0 0 0.2 0.2 {}
T {OUT} 55 -36 0 1 0.2 0.2 {}
T {OUTB} 55 -16 0 1 0.2 0.2 {}
T {DVDD} -55 -16 0 0 0.2 0.2 {}
T {AVDD} -55 4 0 0 0.2 0.2 {}
T {AVSS} -55 24 0 0 0.2 0.2 {}
T {@name} -60 -66 0 0 0.2 0.2 {}
T {@symname} -60 54 0 0 0.2 0.2 {}
