cint_cap: integrating capacitor by one-point AC, plate to plate and each plate to ground
* Copy A drives SUM and holds OUT, copy B the reverse. The held plate's source carries the plate to
* plate current alone, and the rest of the driven source's current goes to ground. Both plates sit at
* the reset level.

* A: AC ON SUM
VSA suma 0 dc 1.1 ac 1
VOA outa 0 dc 1.1 ac 0
XA suma outa cint

* B: AC ON OUT
VSB sumb 0 dc 1.1 ac 0
VOB outb 0 dc 1.1 ac 1
XB sumb outb cint

.control
set num_threads=1
ac lin 1 1k 1k
let w = 2*pi*1k

let cint_pf = imag(i(VOA))/w*1e12
let cint_b_pf = imag(i(VSB))/w*1e12
let sum_gnd_ff = (-imag(i(VSA))/w - imag(i(VOA))/w)*1e15
let out_gnd_ff = (-imag(i(VOB))/w - imag(i(VSB))/w)*1e15
print cint_pf cint_b_pf sum_gnd_ff out_gnd_ff
.endc
.end
