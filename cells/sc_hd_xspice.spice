* sc_hd_xspice: XSPICE digital view of the sky130_fd_sc_hd cells used by ctrl_reg
*
* Written by us (not from the kit): each subckt has the kit cell's name and pin
* order, so cells/ctrl_reg.spice runs unchanged with either this file or the kit
* transistor netlists (sky130_fd_sc_hd.spice) included. This is the one switch
* between the views (DVIEW=xs / DVIEW=tr in the register bench).
* Digital nodes are named d_*: SPICE names ignore case, so "a" would be pin "A".
* Each cell: adc_bridge on its inputs (X between 0.6 and 1.2 V), d_ code
* models, dac_bridge on its outputs (0 / 1.8 V). Supply and well pins are
* accepted and not used. Delays are round numbers of the order of the kit
* cells at tt (flop clk->Q 0.3 ns, gates 0.1 ns, delay gate 0.5 ns); they only
* have to keep the order of events the transistor view has (the holding flops
* sample before the frame counter is cleared), not its timing.
* One file of several subckts: it is a view library, not a cell.

.model xs_in  adc_bridge(in_low=0.6 in_high=1.2 rise_delay=1e-12 fall_delay=1e-12)
.model xs_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)
.model xs_buf d_buffer(rise_delay=100p fall_delay=100p)
.model xs_dly d_buffer(rise_delay=500p fall_delay=500p)
.model xs_inv d_inverter(rise_delay=100p fall_delay=100p)
.model xs_and d_and(rise_delay=100p fall_delay=100p)
.model xs_or  d_or(rise_delay=100p fall_delay=100p)
.model xs_nand d_nand(rise_delay=100p fall_delay=100p)
.model xs_xor d_xor(rise_delay=100p fall_delay=100p)
.model xs_dff d_dff(clk_delay=300p set_delay=300p reset_delay=300p ic=0)

.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
AI [A] [d_a] xs_in
AG d_a d_x xs_buf
AO [d_x] [X] xs_out
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
AI [A] [d_a] xs_in
AG d_a d_x xs_buf
AO [d_x] [X] xs_out
.ends
.subckt sky130_fd_sc_hd__dlygate4sd3_1 A VGND VNB VPB VPWR X
AI [A] [d_a] xs_in
AG d_a d_x xs_dly
AO [d_x] [X] xs_out
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
AI [A] [d_a] xs_in
AG d_a d_y xs_inv
AO [d_y] [Y] xs_out
.ends
.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
AI [A B] [d_a d_b] xs_in
AG [d_a d_b] d_x xs_and
AO [d_x] [X] xs_out
.ends
.subckt sky130_fd_sc_hd__and3_1 A B C VGND VNB VPB VPWR X
AI [A B C] [d_a d_b d_c] xs_in
AG [d_a d_b d_c] d_x xs_and
AO [d_x] [X] xs_out
.ends
.subckt sky130_fd_sc_hd__and4_1 A B C D VGND VNB VPB VPWR X
AI [A B C D] [d_a d_b d_c d_d] xs_in
AG [d_a d_b d_c d_d] d_x xs_and
AO [d_x] [X] xs_out
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
AI [A B] [d_a d_b] xs_in
AG [d_a d_b] d_y xs_nand
AO [d_y] [Y] xs_out
.ends
.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y
AI [A B C] [d_a d_b d_c] xs_in
AG [d_a d_b d_c] d_y xs_nand
AO [d_y] [Y] xs_out
.ends
.subckt sky130_fd_sc_hd__nand4_1 A B C D VGND VNB VPB VPWR Y
AI [A B C D] [d_a d_b d_c d_d] xs_in
AG [d_a d_b d_c d_d] d_y xs_nand
AO [d_y] [Y] xs_out
.ends
.subckt sky130_fd_sc_hd__xor2_1 A B VGND VNB VPB VPWR X
AI [A B] [d_a d_b] xs_in
AG [d_a d_b] d_x xs_xor
AO [d_x] [X] xs_out
.ends
* X = S ? A1 : A0
.subckt sky130_fd_sc_hd__mux2_1 A0 A1 S VGND VNB VPB VPWR X
AI [A0 A1 S] [d_a0 d_a1 d_s] xs_in
AG0 [d_a0 ~d_s] d_p0 xs_and
AG1 [d_a1 d_s] d_p1 xs_and
AG2 [d_p0 d_p1] d_x xs_or
AO [d_x] [X] xs_out
.ends
* rising-edge D flop
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
AI [CLK D] [d_clk d_d] xs_in
AF d_d d_clk NULL NULL d_q NULL xs_dff
AO [d_q] [Q] xs_out
.ends
* rising-edge D flop, asynchronous reset active low, Q and Q_N
.subckt sky130_fd_sc_hd__dfrbp_1 CLK D RESET_B VGND VNB VPB VPWR Q Q_N
AI [CLK D RESET_B] [d_clk d_d d_rb] xs_in
AR d_rb d_r xs_inv
AF d_d d_clk NULL d_r d_q d_qn xs_dff
AO [d_q d_qn] [Q Q_N] xs_out
.ends
