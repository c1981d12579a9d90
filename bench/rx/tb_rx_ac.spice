* tb_rx_ac: small-signal benches of the receiver with its bias chain: ctrl_dac
* (eleven bit pins tied to vddd for a 1 and vssd for a 0, the levels of the
* static register outputs, word @WORDBITS@ read back after writing it through
* the register of rx_top) driving rx_core, LO phases lo0 and lo1 held on, lo2
* and lo3 off: outp feeds ip and qp, outn feeds in and qn. Each TIA input then
* takes half of one nis_gm output, the share it takes on average under 25%
* switching (a quarter of each output), so the baseband paths from the
* supplies to the IF outputs see the operating point they see while
* receiving, and no switch pair shorts a TIA's two inputs (all four phases on
* would, and the TIA would then run open loop differentially). At RF the input
* sees nis_gm loaded by the mixer and two TIA inputs.
* PORT selects the AC source: rf (S11, 100 ohm differential, 0.4-0.9 GHz),
* vdda or vddd (1 V AC on that supply: transfer to the differential I and Q
* outputs at 1 MHz).
.lib @PDKLIB@ @LIB@
.temp @TEMP@
.option seed=@SEED@
@CELL:ctrl_dac@
@CELL:nis_gm@
@CELL:mixer4@
@CELL:tia@
@CELL:rx_core@
VDDA  vdda 0 dc @VDD@ ac @ACA@
VSSA  vssa 0 0
VBN   vbn_rf 0 0
VBP   vbp_rf vdda 0
VDDD  vddd 0 dc @VDD@ ac @ACD@
VSSD  vssd 0 0
IB    vdda ibias @IBIAS@
@BITS@
VEP  ep ct dc 0 ac @ACR@
EEN  en ct ep ct -1
RCT  ct 0 1e9
RSP  ep rfp 50
RSN  en rfn 50
VLO  lon 0 1.8
VLF  lof 0 0
XDAC nl id3 id2 id1 id0 vc5 vc4 vc3 vc2 vc1 vc0 ibias iref_id ivc_nl ivc_lin iref_cg iref_ls
+ vdda vssa ctrl_dac
X1 rfp rfn ifip ifin ifqp ifqn lon lon lof lof
+ iref_id iref_cg iref_ls ivc_nl ivc_lin vdda vssa vbn_rf vbp_rf rx_core
* .nodeset: the first Newton guess of the receiving point (TIA inputs and
* outputs near their 0.9 V CM). Without it .op at ff_mm -40 seed 2 converged,
* through gmin stepping, to a point with the Q outputs at 4.0 and -1.7 V and
* -32 mA from vdda (outside the rails: not a state of the circuit). A guess
* only: the operating-point check (rx_bench.tcl opcheck) still judges the result.
* The TIA input CM loop and nis_gm's bottom tails too: on this machine .op at tt_mm
* 27 seed 1 (2026-12-16) otherwise found a point with both TIA CM loops off
* (vsink 0 V), nis_gm's outputs and the TIA inputs at 0.1 V, sbp at 0.095 V
* and I_vdda 8.86 mA, which the operating-point check refused; with these four
* guesses it finds the receiving point (inputs 0.90 V, vsink 0.73 V).
* With the TIA of revision B (issue 31) .op at ff_mm -40 seed 3 went, through
* gmin stepping, to a point with the I TIA's inputs at 2.08 V (above vdda),
* its sense node vicm at -2e15 V, vsink 0 V and I_vdda 5.8 mA, which the
* operating-point check then did not look at: the class-AB gate psrc and
* the sense nodes vicm are guessed too (with the error amplifier's diode,
* the output CMFB and the first stage: psrc and vicm alone sent tt_mm 27 seed
* 4 to a point with the I outputs at 4.2 and -2.0 V), and the check judges the
* TIA inputs. The guesses are the receiving point at tt_mm 27 seed 1.
* Source stepping instead of gmin stepping (gminsteps=0): with the guesses,
* gmin stepping still "completed" at tt_mm 27 seed 4 on a point with the I
* outputs at 4.2 and -2.0 V; source stepping, which ramps the supplies and
* references as the chip powers up, found the receiving point there.
.options gminsteps=0
.nodeset v(x1.xti.vsink)=0.85 v(x1.xtq.vsink)=0.85 v(x1.xgm.sbp)=0.35 v(x1.xgm.sbn)=0.35
.nodeset v(x1.xti.psrc)=0.5 v(x1.xtq.psrc)=0.5 v(x1.xti.pq)=0.43 v(x1.xtq.pq)=0.43
+ v(x1.xti.vicm)=0.9 v(x1.xtq.vicm)=0.9 v(x1.xti.edia)=1.05 v(x1.xtq.edia)=1.05
+ v(x1.xti.vcmfb)=0.46 v(x1.xtq.vcmfb)=0.46 v(x1.xti.x1p)=0.44 v(x1.xti.x1n)=0.44
+ v(x1.xtq.x1p)=0.44 v(x1.xtq.x1n)=0.44
.nodeset v(ifip)=0.9 v(ifin)=0.9 v(ifqp)=0.9 v(ifqn)=0.9 v(x1.gop)=0.88 v(x1.gon)=0.88
+ v(x1.bip)=0.9 v(x1.bin)=0.9 v(x1.bqp)=0.9 v(x1.bqn)=0.9
.control
op
let idda = -i(VDDA)
let vgop = v(x1.gop)
let vgon = v(x1.gon)
let vbip = v(x1.bip)
let vbin = v(x1.bin)
let vbqp = v(x1.bqp)
let vbqn = v(x1.bqn)
wrdata @OUT@/op.tsv idda vgop vgon ifip ifin ifqp ifqn vbip vbin vbqp vbqn
@ACCMD@
.endc
.end
