* tb_lo_tran: transient of the quadrature LO path (lo_div2 + lo_and4) with
* the planned mixer switch as the load of each phase.
* Clock: differential sine, 50 ohm source per side, EMF amplitude CKEMF per side
* (the checks script converts the generator's available power CKDBM to it);
* ckn in antiphase. The LO supply vddlo/vsslo is the only supply here.
* Load: per phase the gates of the two mixer4 switches it drives (W=60 L=0.15
* nf=12 each: the switch size the nis_gm output needs, spec/conventions.tcl),
* drawn as one nfet_01v8 W=120 L=0.15 nf=24 with source/drain/body at vsslo:
* the gate then sees its whole channel charge over the swing (worst case).
* NMC samples in one run (mismatch from LIB=<corner>_mm): sample k uses seed
* SEED0+k; NMC=1 with a plain corner library is the nominal run.
.lib @PDKLIB@ @LIB@
.temp @TEMP@
.param vdd=@VDD@ fck=@FCK@ emf=@CKEMF@
@CELL:lo_div2@
@CELL:lo_and4@
VDDLO vddlo 0 {vdd}
VSSLO vsslo 0 0
VGP gp 0 dc 0 sin(0 {emf} {fck} 0 0 0)
VGN gn 0 dc 0 sin(0 {emf} {fck} 0 0 180)
RGP gp ckp 50
RGN gn ckn 50
XDIV ckp ckn i q ib qb vddlo vsslo lo_div2
XAND i q ib qb lo0 lo1 lo2 lo3 vddlo vsslo lo_and4
XL0 vsslo lo0 vsslo vsslo sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24
XL1 vsslo lo1 vsslo vsslo sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24
XL2 vsslo lo2 vsslo vsslo sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24
XL3 vsslo lo3 vsslo vsslo sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24
@IC@
.control
set wr_singlescale
set wr_vecnames
let k = 0
let seed = @SEED0@
repeat @NMC@
  if @MC@
    setseed $&seed
    mc_source
  end
  tran @TMAX@ @TSTOP@ 0 @TMAX@
  let idd = -i(VDDLO)
  set kk = $&k
  wrdata @OUT@/tran{$kk}.tsv v(lo0) v(lo1) v(lo2) v(lo3) v(i) v(q) v(ib) v(qb) idd
  destroy all
  let k = k + 1
  let seed = seed + 1
end
.endc
.end
