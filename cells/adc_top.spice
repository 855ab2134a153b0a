* adc_top: the analog top of unattended-rssi-adc (the controller adc_ctrl is SystemVerilog, rtl/).
* Not a leaf: benches .include it after the leaf cells (ota iref rst_sw pdsw cmp bias phase).
*
*  IPD --[pdsw]-- SUM --+-- ota(-)        OUT --+-- cmp(INP)     COMP -> controller
*                       +--||-- Cint 21 pF -----+
*                       +--[rst_sw]-------------+
*  iref sink --(steered)-- SUM or VDUM;  cmp(INN) = SUM;  ota(+) = VCM
*
* Cint: 21 pF MIM, 102.5 um x 102.5 um (2 fF/um2 -> 21.0 pF). Bottom plate on OUT, the low-impedance
* node, so the bottom plate's parasitic to substrate loads the OTA's output and not SUM.
* Wires are estimated as capacitors until the core is drawn: SUM 60 fF, OUT 60 fF, IPD's on-chip
* part 30 fF (the photodiode's 10 pF is the bench's).
.subckt adc_top VDDA VSSA VCM VDUM IBIAS IPD PH_RST PH_INT PH_DEINT G0 G1 G2 G3 G4 G5 COMP
Xbias VDDA VSSA PBIAS NBIAS bias
Xota VDDA VSSA VCM SUM OUT NBIAS PBIAS ota
Xcmp VDDA VSSA OUT SUM COMP NBIAS PBIAS cmp
Xiref VDDA VSSA IBIAS PBIAS SUM VDUM G0 G1 G2 G3 G4 G5 RS RSB RD RDB iref
Xpd VDDA VSSA IPD SUM VDUM PS PSB PD PDB pdsw
Xrst VDDA VSSA SUM OUT R RB rst_sw
Xph VDDA VSSA PH_RST PH_INT PH_DEINT R RB PS PSB PD PDB RS RSB RD RDB phase
XCint SUM OUT sky130_fd_pr__cap_mim_m3_1 w=102.5 l=102.5 mult=1
* estimated wire capacitance (to be replaced by extraction of the drawn core)
Cw_sum SUM VSSA 60f
Cw_out OUT VSSA 60f
Cw_ipd IPD VSSA 30f
.ends adc_top
