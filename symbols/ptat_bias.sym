v {xschem version=3.4.7 file_version=1.2
* Symbol of ptat_bias, written by oshprim/symbol.py (python -m oshprim.symbol); do not edit.
}
G {}
K {type=primitive
format="@name @pinlist ptat_bias"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 80 -60 120 -60 {}
P 4 4 100 -65 110 -60 100 -55 100 -65 {fill=true}
L 4 80 -20 120 -20 {}
P 4 4 100 -25 110 -20 100 -15 100 -25 {fill=true}
L 4 80 20 120 20 {}
P 4 4 100 15 110 20 100 25 100 15 {fill=true}
L 4 80 60 120 60 {}
P 4 4 100 55 110 60 100 65 100 55 {fill=true}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=in}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=IOUT0 dir=out current=source}
B 5 117.5 -22.5 122.5 -17.5 {name=IOUT1 dir=out current=source}
B 5 117.5 17.5 122.5 22.5 {name=IOUT2 dir=out current=source}
B 5 117.5 57.5 122.5 62.5 {name=IOUT3 dir=out current=source}
T {VDD} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 80 0 0 0.2 0.2 {hcenter=true}
T {IOUT0} 75 -66 0 1 0.2 0.2 {}
T {1 uA} 90 -76 0 0 0.15 0.15 {layer=7}
T {IOUT1} 75 -26 0 1 0.2 0.2 {}
T {1 uA} 90 -36 0 0 0.15 0.15 {layer=7}
T {IOUT2} 75 14 0 1 0.2 0.2 {}
T {1 uA} 90 4 0 0 0.15 0.15 {layer=7}
T {IOUT3} 75 54 0 1 0.2 0.2 {}
T {1 uA} 90 44 0 0 0.15 0.15 {layer=7}
T {ptat_bias} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -125 0 0 0.2 0.2 {}
