* clamp: bounds SUM just above VDDA when the photodiode current exceeds what the OTA can sink
* (up to 10 uA over range, against the OTA's 800 nA). The PMOS has its gate on PBIAS, one bias
* diode's Vsg below VDDA, so it conducts only once SUM passes VDDA: 10 uA at VDDA + 80 mV at every
* corner, and about 1 pA at VCM +- 50 mV and 70 C (bench clamp_leak).
.subckt clamp VDDA VSSA SUM PBIAS
* W=4 L=0.5: 21 uA at VDDA + 150 mV; L above minimum keeps its leakage off the short-channel tail
XMC VSSA PBIAS SUM VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends clamp
