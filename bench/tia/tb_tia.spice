* tb_tia: the TIA alone (cells/tia.spice, or its extracted netlist), issue 33.
* Every analysis of one point in one deck, so that the small-signal and the
* transient routes see the same mismatch sample (.option seed) and the kit is
* read once.
* Source at each input (the mixer as the I TIA's pins see it in the receiver,
* issue 45; derived in the header of bench/tia/tia_bench.tcl, per corner):
* RSRC to VCMR (= vdda/2, the TIA's own input CM target) in parallel with
* CSRC to ground (the small-signal source, corner @SRCFROM@'s), and a DC
* current LOAD drawn out of each input (ILP/ILN: nis_gm's net DC draw). The
* common-mode runs (ac_cm, cmhi, cm0) and the blocker's (blk, blkm, blk0)
* alter RSP/RSN/CSP/CSN to RSRCB/CSRCB (the source under the 0 dBm blocker at
* its IF) and back; the blocker's drive IB is that source's Norton current.
* VMP/VMN (0 V)
* measure the current into the TIA's input pins. Each output drives CLOAD
* to ground (the next stage). The source resistors are noiseless in .noise:
* the noise is the TIA's own.
* Stimuli of the transients, each switched by a DC control source that the
* control script alters between runs (0 V: off):
*   BCP/BCN  a common-mode step, v(cstp) A more drawn out of each input at TCM
*   BWT      the wanted, v(caw) A peak of differential current at FW from TON
*   BBT      the blocker, v(cab) A peak at FB from TON
*            (the tones rise over TRISE from TON: BENV)
*   BDS      a differential step of v(cds) A at TCM
*   BVS      a supply tone of v(cas) V peak at FS on vdda from TON
* XC = 1 adds the runs of the second routes (the blocker alone, a small
* differential step) and, where XS = 1 (at pex and at a mismatch sample), the
* supply tone (bench/tia/tia_bench.tcl sets both).
* Writes op.txt, noise.tsv, ac_sig.tsv, ac_sup.tsv, ac_cm.tsv and the
* transients tr_<run>.tsv (time, the differential output, the differential
* input, the input common mode, the output common mode, the current into inp,
* the supply current), each on the TSTEP grid.
.lib @PDKLIB@ @LIB@
.temp @TEMP@
.option seed=@SEED@
@CELL:tia@
VDDA vdda0 0 dc @VDD@ ac 0
BVS  vdda vdda0 V = v(cas) * sin(2*pi*@FS@*(time-@TON@)) * v(env)
VSSA vssa 0 0
VCMR vcmr 0 {@VDD@/2}
RSP sp vcmr @RSRC@ noisy=0
RSN sn vcmr @RSRC@ noisy=0
CSP sp 0 @CSRC@
CSN sn 0 @CSRC@
ILP sp 0 dc @LOAD@
ILN sn 0 dc @LOAD@
* the differential drive of the small-signal runs: i into inp, out of inn
IIN sn sp dc 0 ac 1
* the common-mode drive: i drawn out of each input (the sense of LOAD)
ICP sp 0 dc 0 ac 0
ICN sn 0 dc 0 ac 0
BCP sp 0 I = v(cstp) * (time > @TCM@ ? 1 : 0)
BCN sn 0 I = v(cstp) * (time > @TCM@ ? 1 : 0)
BDS sn sp I = v(cds) * (time > @TCM@ ? 1 : 0)
BWT sn sp I = v(caw) * sin(2*pi*@FW@*(time-@TON@)) * v(env)
BBT sn sp I = v(cab) * sin(2*pi*@FB@*(time-@TON@)) * v(env)
* the tones' envelope: 0 until TON, a raised cosine over TRISE, then 1 (a
* tone switched on at once leaves a transient through the IF pole that the
* fit window would still see)
BENV env 0 V = time < @TON@ ? 0 : (time < @TON@ + @TRISE@ ? 0.5 * (1 - cos(pi * (time - @TON@) / @TRISE@)) : 1)
VCSTP cstp 0 0
VCDS  cds 0 0
VCAW  caw 0 0
VCAB  cab 0 0
VCAS  cas 0 0
VMP sp inp 0
VMN sn inn 0
COP outp 0 @CLOAD@
CON outn 0 @CLOAD@
X1 inp inn outp outn vdda vssa tia
.control
noise v(outp,outn) IIN dec @NDEC@ 1e4 1e7
setplot noise1
wrdata @OUT@/noise.tsv inoise_spectrum onoise_spectrum
op
let iq = -i(VDDA)
echo "iq $&iq" > @OUT@/op.txt
ac dec @ACDEC@ 1e3 1e9
wrdata @OUT@/ac_sig.tsv v(outp)-v(outn) v(inp)-v(inn) i(VMP) i(VMN)
alter IIN acmag=0
alter VDDA acmag=1
ac dec 10 1e5 1e7
wrdata @OUT@/ac_sup.tsv v(outp)-v(outn)
alter VDDA acmag=0
* the blocker's source for the common-mode runs (.ac and the steps: the
* change of nis_gm's draw comes with the blocker; the common-mode impedance
* itself was not measured, tia_bench.tcl's header)
alter RSP = @RSRCB@
alter RSN = @RSRCB@
alter CSP = @CSRCB@
alter CSN = @CSRCB@
alter ICP acmag=1
alter ICN acmag=1
ac dec @CMDEC@ 1e3 1e10
wrdata @OUT@/ac_cm.tsv (v(inp)+v(inn))/2
alter ICP acmag=0
alter ICN acmag=0
set wr_singlescale
* the common-mode step at LOAD, then with no load
alter VCSTP dc=@STEP@
tran @TSTEP@ @TCMEND@ 0 @TSTEP@
let vdo = v(outp)-v(outn)
let vdi = v(inp)-v(inn)
let vci = (v(inp)+v(inn))/2
let vco = (v(outp)+v(outn))/2
let ip = i(VMP)
let idd = -i(VDDA)
linearize vdo vdi vci vco ip idd
wrdata @OUT@/tr_cmhi.tsv vdo vdi vci vco ip idd
alter ILP dc=0
alter ILN dc=0
tran @TSTEP@ @TCMEND@ 0 @TSTEP@
let vdo = v(outp)-v(outn)
let vdi = v(inp)-v(inn)
let vci = (v(inp)+v(inn))/2
let vco = (v(outp)+v(outn))/2
let ip = i(VMP)
let idd = -i(VDDA)
linearize vdo vdi vci vco ip idd
wrdata @OUT@/tr_cm0.tsv vdo vdi vci vco ip idd
alter ILP dc=@LOAD@
alter ILN dc=@LOAD@
alter VCSTP dc=0
* the small-signal source again
alter RSP = @RSRC@
alter RSN = @RSRC@
alter CSP = @CSRC@
alter CSN = @CSRC@
* small tones at FW and FB
alter VCAW dc=@AW@
alter VCAB dc=@AW@
tran @TSTEP@ @TTONEEND@ 0 @TSTEP@
let vdo = v(outp)-v(outn)
let vdi = v(inp)-v(inn)
let vci = (v(inp)+v(inn))/2
let vco = (v(outp)+v(outn))/2
let ip = i(VMP)
let idd = -i(VDDA)
linearize vdo vdi vci vco ip idd
wrdata @OUT@/tr_tones.tsv vdo vdi vci vco ip idd
* the blocker's source (the mixer under the 0 dBm blocker at its IF) for the
* runs with the blocker
alter RSP = @RSRCB@
alter RSN = @RSRCB@
alter CSP = @CSRCB@
alter CSN = @CSRCB@
* the blocker with the small wanted
alter VCAB dc=@IB@
tran @TSTEP@ @TTONEEND@ 0 @TSTEP@
let vdo = v(outp)-v(outn)
let vdi = v(inp)-v(inn)
let vci = (v(inp)+v(inn))/2
let vco = (v(outp)+v(outn))/2
let ip = i(VMP)
let idd = -i(VDDA)
linearize vdo vdi vci vco ip idd
wrdata @OUT@/tr_blk.tsv vdo vdi vci vco ip idd
* the blocker with the wanted reversed (the drop is read from the difference)
alter VCAW dc=@AWN@
tran @TSTEP@ @TTONEEND@ 0 @TSTEP@
let vdo = v(outp)-v(outn)
let vdi = v(inp)-v(inn)
let vci = (v(inp)+v(inn))/2
let vco = (v(outp)+v(outn))/2
let ip = i(VMP)
let idd = -i(VDDA)
linearize vdo vdi vci vco ip idd
wrdata @OUT@/tr_blkm.tsv vdo vdi vci vco ip idd
let xc = @XC@
if xc > 0
* the second routes: the blocker alone (no wanted)
  alter VCAW dc=0
  tran @TSTEP@ @TTONEEND@ 0 @TSTEP@
  let vdo = v(outp)-v(outn)
  let vdi = v(inp)-v(inn)
  let vci = (v(inp)+v(inn))/2
  let vco = (v(outp)+v(outn))/2
  let ip = i(VMP)
  let idd = -i(VDDA)
  linearize vdo vdi vci vco ip idd
  wrdata @OUT@/tr_blk0.tsv vdo vdi vci vco ip idd
  alter VCAW dc=0
  alter VCAB dc=0
* a small differential step, on the small-signal source (opening the source
* here let the operating point of a mismatch sample, tt_mm 27 seed 9, find
* its inputs at 1.48 V; the source's share of the step's current is in the
* route's tolerance, bench/tia/plan_xcheck.tcl)
  alter RSP = @RSRC@
  alter RSN = @RSRC@
  alter CSP = @CSRC@
  alter CSN = @CSRC@
  alter VCDS dc=@IDSTEP@
  tran @TSTEP@ @TCMEND@ 0 @TSTEP@
  let vdo = v(outp)-v(outn)
  let vdi = v(inp)-v(inn)
  let vci = (v(inp)+v(inn))/2
  let vco = (v(outp)+v(outn))/2
  let ip = i(VMP)
  let idd = -i(VDDA)
  linearize vdo vdi vci vco ip idd
  wrdata @OUT@/tr_step.tsv vdo vdi vci vco ip idd
  alter VCDS dc=0
* the supply tone, with tight tolerances (the differential output is small),
* where the differential output is not zero by symmetry (XS)
  let xs = @XS@
  if xs > 0
    alter VCAS dc=@AS@
    option reltol=1e-5 abstol=1e-13 vntol=1e-9
    tran @TSUPSTEP@ @TSUPEND@ 0 @TSUPSTEP@
    let vdo = v(outp)-v(outn)
    let vdi = v(inp)-v(inn)
    let vci = (v(inp)+v(inn))/2
    let vco = (v(outp)+v(outn))/2
    let ip = i(VMP)
    let idd = -i(VDDA)
    linearize vdo vdi vci vco ip idd
    wrdata @OUT@/tr_sup.tsv vdo vdi vci vco ip idd
  end
end
.endc
.end
