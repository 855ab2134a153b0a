noise_iref: output current noise of the reference at GAIN 26, steered to SUM
* Runs in a folder that holds header.spice (the sign-off header) and cells.spice (the leaf cells).
.include header.spice
.include cells.spice
VDD vdda 0 {vdd}

* BIAS CHAIN
* The bench's 1 uA reference is noiseless, as an ideal current source is in .noise.
IIB vdda ibias dc 1u ac 1
Xb vdda 0 pbias nbias vg2 vcasc rdy bias

* REFERENCE
* GAIN 26 (011010), near the trimmed code at tt
VG0 g0 0 0
VG1 g1 0 {vdd}
VG2 g2 0 0
VG3 g3 0 {vdd}
VG4 g4 0 {vdd}
VG5 g5 0 0
VDUM vdum 0 1.1
Xref vdda 0 ibias pbias sumpin vdum g0 g1 g2 g3 g4 g5 vdda 0 0 vdda vg2 vcasc iref

* SUM held at VCM
* The 0 V source carries the output current, and the CCVS turns it into a voltage (1 V per A) that
* .noise can take as its output. Controlled sources add no noise.
VSUM sum 0 1.1
VSENSE sumpin sum 0
HSENSE isense 0 VSENSE 1

* CINT
VCX cx 0 dc 0 ac 1
XCX cx 0 cint

.control
set num_threads=1
let vdda_v = @VDD[dc]
print vdda_v
op
let iref_na = -i(VSENSE)*1e9
print iref_na

ac lin 1 1k 1k
let cint_pf = -imag(i(VCX))/(2*pi*1k)*1e12
print cint_pf

noise v(isense) IIB dec 20 1 1g
setplot noise1
wrdata spectrum.txt onoise_spectrum
.endc
.end
