noise_cmp: comparator noise at its gain-stage output, held at its trip point
* Runs in a folder that holds header.spice and cells.spice.
.include header.spice
.include cells.spice
VDD vdda 0 {vdd}
VDUT vddc 0 {vdd}
VMID mid 0 1.1

* BIAS CHAIN
* as in adc_top, so that the noise of the pedestal currents is counted: 1 uA into IBIAS, GAIN 32,
* the reference steered to VDUM
IIB vdda ibias 1u
Xiref vdda 0 ibias pbias mid mid 0 0 0 0 0 vdda 0 vdda vdda 0 vg2 vcasc iref
Xb vdda 0 pbias nbias vg2 vcasc rdy bias

* COMPARATOR
VINN inn 0 1.1
Xdut vddc 0 inp inn comp nbias pbias cmp
CL comp 0 5f

* TRIP POINT
* A DC-only loop from the gain stage's output Y back to INP (INP up, Y down) holds the comparator at
* its threshold with Y at mid-supply, which no open-loop operating point can hit at 80 dB of gain.
* VSH sets Y 0.23 V under INP. At 1 Hz the loop gain is under 1e-9, and CIN drives INP from VIN.
VSH xdut.y fb -0.23
LFB fb inp 1e12
CIN inp acin 1
VIN acin 0 dc 0 ac 1

.control
set num_threads=1
let vdda_v = @VDD[dc]
print vdda_v
op
let inp_v = v(inp)
let y_v = v(xdut.y)
let threshold_mv = (v(inp) - v(inn))*1000
print inp_v y_v threshold_mv

noise v(xdut.y) VIN dec 20 1 1g
setplot noise1
let gain_lf = onoise_spectrum[0]/inoise_spectrum[0]
let gain_100k = onoise_spectrum[100]/inoise_spectrum[100]
print gain_lf gain_100k
wrdata spectrum.txt onoise_spectrum
.endc
.end
