* rx_core: the signal path of the Ugvane receiver: nis_gm -> mixer4 -> 2 x tia
* (I, Q). Kit devices only (through the cells). rx_top adds the control
* register and its DACs (ctrl_reg, ctrl_dac), which set nis_gm's five bias
* currents, and the LO path (lo_div2, lo_and4), which drives lo0..lo3.
*
* The RF transient benches run rx_core with the five bias currents set from
* the word read back after writing it through the register of rx_top (see
* bench/rx/rx_bench.tcl): the register and the DACs are static while the
* receiver receives, and carrying their ~1000 devices through every 20 ps step
* of the RF transient cost 3.5x the run time for nothing the transient sees.
*
* Pins
*   rfp rfn              RF input, 100 ohm differential (balun centre tap floats)
*   ifip ifin ifqp ifqn  IF outputs, differential I and Q (CM 0.9 V)
*   lo0 lo1 lo2 lo3      25% LO phases (from lo_and4)
*   iref_id iref_cg iref_ls ivc_nl ivc_lin   nis_gm bias currents into the pins (see nis_gm)
*   vdda vssa vbn_rf vbp_rf   analog supply and the RF device bodies (see nis_gm)
.subckt rx_core rfp rfn ifip ifin ifqp ifqn lo0 lo1 lo2 lo3
+ iref_id iref_cg iref_ls ivc_nl ivc_lin vdda vssa vbn_rf vbp_rf
XGM  rfp rfn gop gon vdda vssa vbn_rf vbp_rf iref_id iref_cg iref_ls ivc_nl ivc_lin nis_gm
XMIX gop gon bip bin bqp bqn lo0 lo1 lo2 lo3 vssa mixer4
XTI  bip bin ifip ifin vdda vssa tia
XTQ  bqp bqn ifqp ifqn vdda vssa tia
.ends rx_core
