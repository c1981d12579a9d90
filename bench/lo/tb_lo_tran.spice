* tb_lo_tran: transient of the quadrature LO path (lo_div2 + lo_and4) with
* the planned mixer switch as the load of each phase.
* Clock: differential sine, 50 ohm source per side, EMF amplitude CKEMF per side
* (the checks script converts the generator's available power CKDBM to it);
* ckn in antiphase. The LO supply vddlo/vsslo is the only supply here.
* Load: the mixer itself, cells/mixer4.spice (VIEW=pex: its extracted
* netlist), each phase on the gates of its two nfet_01v8_lvt W=60 nf=12
* switches. The switch channels sit where the receiver holds them: rfp, rfn
* (nis_gm outputs) and ip, in, qp, qn (TIA virtual grounds) at VCH = 0.9 V,
* the TIA input common mode (cells/tia.spice holds it at vref; the receiver
* benches start from 0.9 V, bench/rx/tb_rx_ac.spice .nodeset), switch bodies on
* the substrate (vbn = vssa = 0). Until 2026-12-16 the load was one
* nfet_01v8 W=120 nf=24 per phase with source and drain at ground: its gate
* saw inversion charge from 0 V, which the lvt switches with the channel at
* 0.9 V only see above ~1.3 V (drivers: 1.158 mA with it, 0.837 mA with the
* real bias, sch tt 27, LO 0.9 GHz). The channel nodes are ideal sources: the
* mixer's own signal current is not part of this bench.
* NMC samples in one run (mismatch from LIB=<corner>_mm): sample k uses seed
* SEED0+k; NMC=1 with a plain corner library is the nominal run.
.lib @PDKLIB@ @LIB@
.temp @TEMP@
.param vdd=@VDD@ fck=@FCK@ emf=@CKEMF@ vch=0.9
@CELL:lo_div2@
@CELL:lo_and4@
@CELL:mixer4@
VDDLO vddlo 0 {vdd}
VSSLO vsslo 0 0
VGP gp 0 dc 0 sin(0 {emf} {fck} 0 0 0)
VGN gn 0 dc 0 sin(0 {emf} {fck} 0 0 180)
RGP gp ckp 50
RGN gn ckn 50
XDIV ckp ckn i q ib qb vddlo vsslo lo_div2
XAND i q ib qb lo0 lo1 lo2 lo3 vddlo vsslo lo_and4
* mixer channels at the TIA input common mode
VCH ch 0 {vch}
XMIX ch ch ch ch ch ch lo0 lo1 lo2 lo3 0 mixer4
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
