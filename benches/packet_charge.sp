warbl charge delivered per packet against the spike interval
.include $HEADER
.include $NETLIST
.include buffer.spice
vdd vdd 0 {vdd}
bint ib_int 0 I = 5u*(temper+273.15)/300.15
bcmp ib_cmp 0 I = 5u*(temper+273.15)/300.15
bth ib_th 0 I = 5u*(temper+273.15)/300.15

* reset and clamp through kit buffers, as from the counter
vrst rst_src 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vclamp clamp_src 0 pwl(0 {vdd} 2.2u {vdd} 2.202u 0)
xbrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbclamp clamp_src 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2

* Known currents drawn out of SUM in place of the preamplifier, with a 100 Mohm source
* impedance, first in the direction of a positive input (up packets) and then reversed (down
* packets). They follow PTAT like the packet charge, so the four levels of each sign keep their
* spike intervals near 0.75, 1.2, 2.4 and 4.6 us at every corner. The shortest stays clear of
* the sequencer's 500 ns spacing, where the loop saturates. Each level lasts 28 packets or more.
bin src 0 I = (temper+273.15)/300.15 * pwl(time, 0, 0.61u, 35.2u, 0.61u, 35.3u, 0.365u, 70.3u, 0.365u, 70.4u, 0.183u, 140.4u, 0.183u, 140.5u, 0.0913u, 270.5u, 0.0913u, 270.6u, -0.61u, 303.6u, -0.61u, 303.7u, -0.365u, 338.7u, -0.365u, 338.8u, -0.183u, 408.8u, -0.183u, 408.9u, -0.0913u, 578.9u, -0.0913u)
rsrc src 0 100meg
vmeter iout src 0

xint vdd 0 ib_int iout vref vref_amp vpre rst clamp bs_x br_x tp_x tr_x bs_y br_y tp_y tr_y bs_z br_z tp_z tr_z out cds integrator
xcmp vdd 0 ib_cmp cds vth_hi vth_lo up dn comparator
xth vdd 0 ib_th vref vref_amp vth_hi vth_lo vpre threshold

* sequencer, co-simulated with its own 10 MHz clock, cleared by RST
.model sequencer d_cosim simulation="ivlng" sim_args=["$SEQUENCER"]
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n)
cup up 0 5f $ wire-load estimate with the synchroniser's input
cdn dn 0 5f $ wire-load estimate with the synchroniser's input
aseq_in [up dn rst] [d_up d_dn d_rst] to_digital
aseq [d_up d_dn d_rst] [d_bs_x d_br_x d_tp_x d_tr_x d_bs_y d_br_y d_tp_y d_tr_y d_bs_z d_br_z d_tp_z d_tr_z d_ev_up d_ev_dn] sequencer
aseq_out [d_bs_x d_br_x d_tp_x d_tr_x d_bs_y d_br_y d_tp_y d_tr_y d_bs_z d_br_z d_tp_z d_tr_z d_ev_up d_ev_dn] [bs_x_src br_x_src tp_x_src tr_x_src bs_y_src br_y_src tp_y_src tr_y_src bs_z_src br_z_src tp_z_src tr_z_src ev_up ev_dn] to_analog

* phases through kit buffers
xbbs_x bs_x_src 0 0 vdd vdd bs_x sky130_fd_sc_hd__buf_2
xbbr_x br_x_src 0 0 vdd vdd br_x sky130_fd_sc_hd__buf_2
xbtp_x tp_x_src 0 0 vdd vdd tp_x sky130_fd_sc_hd__buf_2
xbtr_x tr_x_src 0 0 vdd vdd tr_x sky130_fd_sc_hd__buf_2
xbbs_y bs_y_src 0 0 vdd vdd bs_y sky130_fd_sc_hd__buf_2
xbbr_y br_y_src 0 0 vdd vdd br_y sky130_fd_sc_hd__buf_2
xbtp_y tp_y_src 0 0 vdd vdd tp_y sky130_fd_sc_hd__buf_2
xbtr_y tr_y_src 0 0 vdd vdd tr_y sky130_fd_sc_hd__buf_2
xbbs_z bs_z_src 0 0 vdd vdd bs_z sky130_fd_sc_hd__buf_2
xbbr_z br_z_src 0 0 vdd vdd br_z sky130_fd_sc_hd__buf_2
xbtp_z tp_z_src 0 0 vdd vdd tp_z sky130_fd_sc_hd__buf_2
xbtr_z tr_z_src 0 0 vdd vdd tr_z sky130_fd_sc_hd__buf_2

.option klu
.control
set num_threads=1
save v(up) v(dn) v(ev_up) v(ev_dn) i(vmeter)
tran 50n 578.9u 0 50n
echo "packet charge run complete"
wrdata packet_charge.txt v(up) v(dn) v(ev_up) v(ev_dn) i(vmeter)
.endc
.end
