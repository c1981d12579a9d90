* rx_top: the Ugvane receiver: nis_gm -> mixer4 -> 2 x tia (I, Q), with the
* quadrature LO path lo_div2 + lo_and4. Kit devices only (through the cells).
*
* STATUS (issue 5, first cut): the control register and its DACs (ctrl_reg,
* ctrl_dac) are NOT wired yet: their interface is being changed to the
* 4 kohm / 5 mV Vc convention. Until then nis_gm's bias inputs are pins of
* rx_top, driven by bench currents exactly as analysis/nis_dc.tcl does.
* The digital supply pins vddd/vssd are present for the supply-coupling bench
* but nothing inside uses them yet.
*
* Supplies (separate pins): vdda/vssa analog (nis_gm, mixer body, TIAs),
* vddlo/vsslo LO path, vddd/vssd digital (control register, later).
*
* Pins
*   rfp rfn              RF input, 100 ohm differential (balun centre tap floats)
*   ckp ckn              differential clock at 2 x LO (50 ohm per side, AC coupled inside)
*   ifip ifin ifqp ifqn  IF outputs, differential I and Q (CM 0.9 V)
*   vdda vssa vbn_rf vbp_rf   analog supply and the RF device bodies (see nis_gm)
*   vddlo vsslo          LO supply
*   vddd vssd            digital supply
*   iref_id iref_cg iref_ls ivc_nl ivc_lin   nis_gm bias currents into the pins (see nis_gm)
.subckt rx_top rfp rfn ckp ckn ifip ifin ifqp ifqn vdda vssa vbn_rf vbp_rf
+ vddlo vsslo vddd vssd iref_id iref_cg iref_ls ivc_nl ivc_lin
XGM  rfp rfn gop gon vdda vssa vbn_rf vbp_rf iref_id iref_cg iref_ls ivc_nl ivc_lin nis_gm
XDIV ckp ckn li lq lib lqb vddlo vsslo lo_div2
XAND li lq lib lqb lo0 lo1 lo2 lo3 vddlo vsslo lo_and4
XMIX gop gon bip bin bqp bqn lo0 lo1 lo2 lo3 vssa mixer4
XTI  bip bin ifip ifin vdda vssa tia
XTQ  bqp bqn ifqp ifqn vdda vssa tia
.ends rx_top
