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

xint vdd 0 ib_int iout vref vpre rst clamp pre_a ups_a dns_a pre_b ups_b dns_b out cds integrator
xcmp vdd 0 ib_cmp cds vth_hi vth_lo up dn comparator
xth vdd 0 ib_th vref vth_hi vth_lo vpre threshold

* sequencer, co-simulated with its own 10 MHz clock
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim"]
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n)
cup up 0 5f $ wire-load estimate with the synchroniser's input
cdn dn 0 5f $ wire-load estimate with the synchroniser's input
aseq_in [up dn rst] [d_up d_dn d_rst] to_digital
aseq [d_up d_dn d_rst] [d_pre_a d_ups_a d_dns_a d_pre_b d_ups_b d_dns_b d_ev_up d_ev_dn] sequencer
aseq_out [d_pre_a d_ups_a d_dns_a d_pre_b d_ups_b d_dns_b d_ev_up d_ev_dn] [pre_a_src ups_a_src dns_a_src pre_b_src ups_b_src dns_b_src ev_up ev_dn] to_analog

* phases through kit buffers
xbpre_a pre_a_src 0 0 vdd vdd pre_a sky130_fd_sc_hd__buf_2
xbups_a ups_a_src 0 0 vdd vdd ups_a sky130_fd_sc_hd__buf_2
xbdns_a dns_a_src 0 0 vdd vdd dns_a sky130_fd_sc_hd__buf_2
xbpre_b pre_b_src 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbups_b ups_b_src 0 0 vdd vdd ups_b sky130_fd_sc_hd__buf_2
xbdns_b dns_b_src 0 0 vdd vdd dns_b sky130_fd_sc_hd__buf_2

.option klu
.control
set num_threads=1
save v(up) v(dn) v(ev_up) v(ev_dn) i(vmeter)
tran 50n 578.9u 0 50n
echo "packet charge run complete"
wrdata packet_charge.txt v(up) v(dn) v(ev_up) v(ev_dn) i(vmeter)
.endc
.end
