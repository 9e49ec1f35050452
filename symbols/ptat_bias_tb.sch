v {xschem version=3.4.7 file_version=1.2
* Testbench of ptat_bias, written by oshprim/symbol.py (python -m oshprim.symbol); do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {ptat_bias.sym} 0 0 0 0 {name=xdut}
N 0 -120 0 -160 {lab=VDD}
N 0 -160 -200 -160 {lab=VDD}
N -200 -160 -200 -30 {lab=VDD}
C {devices/lab_pin.sym} 0 -160 0 1 {name=p1 lab=VDD}
C {devices/vsource.sym} -200 0 0 0 {name=Vsup value=1.8 savecurrent=false}
N -200 30 -200 60 {lab=GND}
C {devices/gnd.sym} -200 60 0 0 {name=l1 lab=GND}
N 0 120 0 160 {lab=GND}
C {devices/gnd.sym} 0 160 0 0 {name=l2 lab=GND}
N 120 60 200 60 {lab=IOUT3}
C {devices/lab_pin.sym} 200 60 0 1 {name=p2 lab=IOUT3}
C {devices/vsource.sym} 200 90 0 0 {name=Vout3 value=0.6 savecurrent=false}
N 200 120 200 150 {lab=GND}
C {devices/gnd.sym} 200 150 0 0 {name=l3 lab=GND}
N 120 20 300 20 {lab=IOUT2}
C {devices/lab_pin.sym} 300 20 0 1 {name=p3 lab=IOUT2}
C {devices/vsource.sym} 300 50 0 0 {name=Vout2 value=0.6 savecurrent=false}
N 300 80 300 110 {lab=GND}
C {devices/gnd.sym} 300 110 0 0 {name=l4 lab=GND}
N 120 -20 400 -20 {lab=IOUT1}
C {devices/lab_pin.sym} 400 -20 0 1 {name=p4 lab=IOUT1}
C {devices/vsource.sym} 400 10 0 0 {name=Vout1 value=0.6 savecurrent=false}
N 400 40 400 70 {lab=GND}
C {devices/gnd.sym} 400 70 0 0 {name=l5 lab=GND}
N 120 -60 540 -60 {lab=IOUT0}
C {devices/lab_pin.sym} 540 -60 0 1 {name=p5 lab=IOUT0}
C {devices/ammeter.sym} 540 -30 0 0 {name=Vmeas0 savecurrent=false}
N 500 30 500 0 {lab=#net1}
N 500 0 540 0 {lab=#net1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 30 0 0 {name=M0
L=3
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 1 {name=p6 lab=GND}
N 540 60 540 90 {lab=GND}
C {devices/gnd.sym} 540 90 0 0 {name=l6 lab=GND}
C {sky130_fd_pr/corner.sym} -420 220 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} -200 260 0 0 {name=BENCH only_toplevel=true
value=".nodeset v(xdut.pg)=\{1.8 - 0.82\} v(xdut.pc)=\{1.8 - 1.056 - 0.0009*(temp_c - 27)\}
.nodeset v(xdut.e1)=\{0.665 - 0.00176*(temp_c - 27)\} v(xdut.s2)=\{0.665 - 0.00176*(temp_c - 27)\}
.nodeset v(xdut.e2)=\{0.611 - 0.00196*(temp_c - 27)\} v(xdut.nb)=\{0.465 - 0.00026*(temp_c - 27)\}
.nodeset v(xdut.tail)=\{0.236 - 0.0011*(temp_c - 27)\} v(xdut.det)=0 v(xdut.outa)=\{1.8 - 0.80\}
.options reltol=1e-6 abstol=1e-15 vntol=1e-8
.control
op
print all > rails.txt
let supply_current_ua = -1e6 * i(vsup)
let output0_ua = 1e6 * i(vmeas0)
let output1_ua = 1e6 * i(vout1)
let output2_ua = 1e6 * i(vout2)
let output3_ua = 1e6 * i(vout3)
let output0_v = v(iout0)
echo supply_current_ua = $&supply_current_ua
echo output_current_ua = $&output0_ua
echo output_current_ua = $&output1_ua
echo output_current_ua = $&output2_ua
echo output_current_ua = $&output3_ua
echo output0_voltage_v = $&output0_v
.endc
"}
T {Run the netlist through oshprim.bench, which gives the models,
the extracted cell with the xhigh_po R(T) restored and temp_c.} -200 170 0 0 0.3 0.3 {}
