noise_poly: thermal noise of a res_high_po resistor (pdsw's 30 kOhm) in .noise
* Runs in a folder that holds header.spice.
.include header.spice
IIN 0 a dc 1u ac 1
XR a 0 0 sky130_fd_pr__res_high_po w=0.35 l=30

.control
set num_threads=1
op
let r_kohm = v(a)/1u/1000
print r_kohm

noise v(a) IIN lin 1 1k 1k
setplot noise1
let vn_nv = onoise_spectrum*1e9
print vn_nv
.endc
.end
