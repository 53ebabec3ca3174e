* A transistor line with a parameter that has no value.
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.204p pd=1.88u as 0.114p ps=0.98u w=0.6u l=3u
.ends cell
