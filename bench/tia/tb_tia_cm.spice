* tb_tia_cm: the TIA's input common-mode loop alone (issue 31). A DC current
* LOAD (A) is drawn out of each input (the net current the mixer takes from a
* TIA input, nis_gm's DC imbalance: -90 .. +370 uA over the corners in
* revision A's notes), ramped up over 0.3 us, held to 1.5 us; then a common-mode
* step of STEP (A) on both inputs at once. 2 pF from each input to ground
* stands for the switches and nis_gm's outputs. Writes cm.tsv: time, the input
* common mode, the output common mode, vsink.
.lib @PDKLIB@ @LIB@
.temp @TEMP@
@CELL:tia@
VDDA vdda 0 @VDD@
VSSA vssa 0 0
ILP inp 0 pwl(0 0 0.3u @LOAD@ 1.5u @LOAD@ 1.501u {@LOAD@+@STEP@} 4u {@LOAD@+@STEP@})
ILN inn 0 pwl(0 0 0.3u @LOAD@ 1.5u @LOAD@ 1.501u {@LOAD@+@STEP@} 4u {@LOAD@+@STEP@})
CLP inp 0 2p
CLN inn 0 2p
X1 inp inn outp outn vdda vssa tia
.control
tran 1n 3.5u 0 1n
let vcm = (v(inp)+v(inn))/2
let ocm = (v(outp)+v(outn))/2
let vsk = v(x1.vsink)
wrdata @OUT@/cm.tsv vcm ocm vsk
.endc
.end
