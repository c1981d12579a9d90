* tb_nis_gm_dc: static V-I transfer of nis_gm in both modes, swept in
* differential source EMF with the 100 ohm differential source in the loop
* (emf) and voltage-driven at the pins (v). The balun centre tap floats.
* Writes dc_<mode>_<src>.tsv: VEP (EMF/2) and the differential output current
* (outp minus outn, out of the cell into the TIA virtual ground), and op_*.txt
* with the supply current.
.lib @PDKLIB@ @LIB@
.temp @TEMP@
.option seed=@SEED@
@CELL:nis_gm@
VDDA vdda 0 @VDD@
VSSA vssa 0 0
VBN  vbn_rf 0 0
VBP  vbp_rf vdda 0
IID  vdda iref_id @IREFID@
ICG  vdda iref_cg 100u
ILS  vdda iref_ls 100u
IVN  vdda ivc_nl 0
IVL  vdda ivc_lin 0
VEP  ep ct dc 0
EEN  en ct ep ct -1
RCT  ct 0 1e9
RSP  ep rfp 50
RSN  en rfn 50
* outputs: each through a static mixer switch (the planned mixer4 switch, on)
* and RLOAD (default 1 mohm: none; issue 15's proxy of the load the mixer and
* the TIA inputs put on nis_gm at the blocker's IF) into the TIA virtual
* ground at VOCM
XSWP outp vdda tiap vssa @SWDEV@ W=@WSW@ L=0.15 nf=@NFSW@
XSWN outn vdda tian vssa @SWDEV@ W=@WSW@ L=0.15 nf=@NFSW@
RLP  tiap tiapr @RLOAD@
RLN  tian tianr @RLOAD@
VOP  tiapr 0 @VOCM@
VON  tianr 0 @VOCM@
X1 rfp rfn outp outn vdda vssa vbn_rf vbp_rf iref_id iref_cg iref_ls ivc_nl ivc_lin nis_gm
.control
set wr_singlescale
* mode 0 = lin, 1 = nl; src 0 = emf (50 ohm per side), 1 = v (pins driven)
foreach m 0 1
  if $m = 0
    set mode = lin
    alter IVN dc = 0
    alter IVL dc = @IVCLIN@
  else
    set mode = nl
    alter IVN dc = @IVCNL@
    alter IVL dc = 0
  end
  foreach s 0 1
    if $s = 0
      set src = emf
      alter RSP 50
      alter RSN 50
    else
      set src = v
      alter RSP 1e-3
      alter RSN 1e-3
    end
    op
    let idd = -i(VDDA)
    echo "idd $&idd" > @OUT@/op_{$mode}_{$src}.txt
    dc VEP -0.9 0.9 @STEP@
    let iout = i(VOP) - i(VON)
    wrdata @OUT@/dc_{$mode}_{$src}.tsv iout
  end
end
.endc
.end
