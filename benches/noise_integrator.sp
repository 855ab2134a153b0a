noise_integrator: noise across Cint (OUT - SUM) in one phase of the conversion
* Runs in a folder that holds header.spice, cells.spice and top.spice (the analog top). The phase
* levels and the voltage held across Cint are set by the line below (default: the end of a
* full-scale INT, OUT 0.61 V under SUM).
.include header.spice
.include cells.spice
.include top.spice
.param ph_rst=0 ph_int=1 ph_deint=0 ipd=200n vcint=0.61

* SUPPLIES AND BENCH PINS
VDDA vdda 0 {vdd}
VCM vcm 0 dc 1.1 ac 1
VDUM vdum 0 1.1
IBIAS vdda ibias 1u
IPD 0 ipd {ipd}
CPD ipd 0 10p

* PHASE LINES AND GAIN 26
VPHR phr 0 {ph_rst*vdd}
VPHI phi 0 {ph_int*vdd}
VPHD phd 0 {ph_deint*vdd}
VG0 g0 0 0
VG1 g1 0 {vdd}
VG2 g2 0 0
VG3 g3 0 {vdd}
VG4 g4 0 {vdd}
VG5 g5 0 0

Xtop vdda 0 vcm vdum ibias ipd phr phi phd g0 g1 g2 g3 g4 g5 comp ovl rdy shi adc_top

* DC PATH ACROSS CINT
* With the reset switch open nothing sets Cint's charge at DC. LDC holds it (resonance with Cint
* near 0.03 Hz, under the sweep) and carries the photodiode's DC current to the OTA, and VCI sets
* the voltage that Cint holds, so that OUT sits where it would in that phase.
VCI xtop.sum ldc {vcint}
LDC ldc xtop.out 1e12

.control
set num_threads=1
let vdda_v = @VDDA[dc]
print vdda_v
op
let out_v = v(xtop.out)
let sum_v = v(xtop.sum)
print out_v sum_v

noise v(xtop.out,xtop.sum) VCM dec 20 1 1g
setplot noise1
wrdata spectrum.txt onoise_spectrum
.endc
.end
