.subckt cint SUM OUT
* 21 pF in 16 plates under the kit generator's 30 um limit, bottom plate on OUT
XC SUM OUT sky130_fd_pr__cap_mim_m3_1 w=25.51 l=25.51 m=16 mult=16
.ends cint
