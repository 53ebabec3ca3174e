* Known answer for layout/merge_parallel.py: three units of one device, one
* of them drawn with source and drain the other way round, a unit with
* another gate, an edge unit with other areas, a shorted dummy, a resistor
* and a parasitic capacitor.
.subckt cell A B G H VDD VSS
X0 A G B VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=3u pre_layout=0
X1 A G B VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=3u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=0.114p pd=0.98u as=0.204p ps=1.88u w=0.6u l=3u pre_layout=0
X3 A H B VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=3u pre_layout=0
X4 A G B VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=3u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.68803n ps=3.15906m w=0.6u l=3u pre_layout=0
X6 A B VSS rppd l=14.5u w=0.5u b=0
Cw0 A B 6.28153e-14
.ends cell
