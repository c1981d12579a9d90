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
.param vdd=@VDD@ fck=@FCK@ emf=@CKEMF@ vch=@VCH@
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
  * the handover's second route (rows lo_overlap, lo_gap; the cross-check
  * of bench/lo/lo_bench.tcl, lob::xhov_read): ngspice's own WHEN crossings
  * of the switches' conduction level LEVEL (V: the TIA input common mode plus
  * the switch threshold at the run's corner, lob::xlevel: the level
  * lo::analyse judges at), the last fall and the last rise of each phase,
  * per sample in hov<k>.tsv; the
  * pairs (lo_k's fall, lo_k+1's rise) are formed in Tcl. meas is called only
  * when every phase crosses the level both ways in the run (a meas without
  * its crossing is an ngspice error, and the runs with no clock or a stuck
  * divider must reach lo::analyse, which names what is wrong); else the
  * file says so, and the cross-check that reads it stops
  let hovlvl = @LEVEL@
  let hovm = length(time) - 2
  let hovp = length(time) - 1
  let hovok = 1
  foreach ph 0 1 2 3
    let hovup = v(lo$ph) gt hovlvl
    let hovdf = hovup[0,$&hovm] - hovup[1,$&hovp]
    if vecmax(hovdf) lt 0.5
      let hovok = 0
    end
    if vecmin(hovdf) gt -0.5
      let hovok = 0
    end
  end
  if hovok eq 1
    foreach ph 0 1 2 3
      meas tran hovf$ph when v(lo$ph)=@LEVEL@ fall=LAST
      meas tran hovr$ph when v(lo$ph)=@LEVEL@ rise=LAST
    end
    print hovlvl hovf0 hovf1 hovf2 hovf3 hovr0 hovr1 hovr2 hovr3 > @OUT@/hov{$kk}.tsv
  else
    echo "no_crossing: a phase does not cross the conduction level @LEVEL@ V both ways" > @OUT@/hov{$kk}.tsv
  end
  destroy all
  let k = k + 1
  let seed = seed + 1
end
.endc
.end
