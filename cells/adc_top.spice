.subckt adc_top VDDA VSSA VCM VDUM IBIAS IPD PH_RST PH_INT PH_DEINT G0 G1 G2 G3 G4 G5 COMP OVL RDY SHI
Xbias VDDA VSSA PBIAS NBIAS VG2 VCASC UP bias
Xsup VDDA VSSA VCM VG2 PBIAS NBIAS UP RDY sup
Xota VDDA VSSA VCM SUM OUT NBIAS PBIAS ota
Xcmp VDDA VSSA OUT SUM COMP NBIAS PBIAS cmp
* SUM displaced: the comparator cell again, SUM against VCM. An over-range current the OTA cannot sink
* lifts SUM long before the clamp conducts, and the charge it leaves on the photodiode lands on Cint.
Xshi VDDA VSSA SUM VCM SHI NBIAS PBIAS cmp
Xiref VDDA VSSA IBIAS PBIAS SUM VDUM G0 G1 G2 G3 G4 G5 RS RSB RD RDB VG2 VCASC iref
Xpd VDDA VSSA IPD SUM VDUM PS PSB PD PDB pdsw
Xrst VDDA VSSA SUM OUT R RB rst_sw
Xclamp VDDA VSSA SUM PBIAS NBIAS OVL clamp
Xph VDDA VSSA PH_RST PH_INT PH_DEINT R RB PS PSB PD PDB RS RSB RD RDB phase
Xcint SUM OUT cint
* estimated wiring between the blocks; the drawn blocks bring their own wiring from extraction, but
* the top itself is not drawn
Cw_sum SUM VSSA 60f
Cw_out OUT VSSA 60f
Cw_ipd IPD VSSA 30f
.ends adc_top
