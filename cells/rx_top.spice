* rx_top: the Ugvane receiver, whole: control register ctrl_reg (sky130_fd_sc_hd
* cells, digital supply) and its DACs ctrl_dac, the quadrature LO path lo_div2 +
* lo_and4 (LO supply), and the signal path rx_core (nis_gm, mixer4, two tia;
* analog supply). Kit devices only.
*
* Supplies are separate pins: vdda/vssa analog, vddlo/vsslo LO path, vddd/vssd
* digital. The register outputs (vddd levels) enter the analog domain only
* through ctrl_dac's RC filters and vdda inverters.
*
* Pins
*   rfp rfn              RF input, 100 ohm differential (balun centre tap floats)
*   ckp ckn              differential clock at 2 x LO (50 ohm per side, AC coupled inside lo_div2)
*   ifip ifin ifqp ifqn  IF outputs, differential I and Q (CM 0.9 V)
*   sdi sclk csn rst_n   serial control interface (see ctrl_reg), vddd levels
*   ibias                10 uA reference current into the pin (from the bench; a bandgap later)
*   vdda vssa vbn_rf vbp_rf   analog supply and the RF device bodies (see nis_gm)
*   vddlo vsslo          LO supply
*   vddd vssd            digital supply
.subckt rx_top rfp rfn ckp ckn ifip ifin ifqp ifqn sdi sclk csn rst_n ibias
+ vdda vssa vbn_rf vbp_rf vddlo vsslo vddd vssd
XREG sdi sclk csn rst_n nl id3 id2 id1 id0 vc5 vc4 vc3 vc2 vc1 vc0 vddd vssd ctrl_reg
XDAC nl id3 id2 id1 id0 vc5 vc4 vc3 vc2 vc1 vc0 ibias iref_id ivc_nl ivc_lin iref_cg iref_ls
+ vdda vssa ctrl_dac
XDIV ckp ckn li lq lib lqb vddlo vsslo lo_div2
XAND li lq lib lqb lo0 lo1 lo2 lo3 vddlo vsslo lo_and4
XCORE rfp rfn ifip ifin ifqp ifqn lo0 lo1 lo2 lo3
+ iref_id iref_cg iref_ls ivc_nl ivc_lin vdda vssa vbn_rf vbp_rf rx_core
.ends rx_top
