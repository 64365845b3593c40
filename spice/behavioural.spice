* Behavioural oscillator, divider and PFD/cp for bring-up and the settling run of the loop bench
* None of them sits inside a transistor run.

* oscillator: frequency linear in vctrl, rail-to-rail output, the ring's vctrl load as cin
.subckt vco_behav vctrl out vdd vss params: f0=500e6 kvco=200e6 vc0=0.6 cin=1f
cin vctrl vss {cin}
avco vctrl clock osc
.model osc d_osc(cntl_array=[0 {vdd}] freq_array=[{f0-kvco*vc0} {f0+kvco*(vdd-vc0)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
aout [clock] [out] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends vco_behav

* oscillator and divider by n in one: the divider counts the oscillator's own digital edges, so no
* bridge samples the analog clock, and out carries the clock for the spur. ddelay and dedge (0 to
* 100%) place and shape the div edge; the settling run fits them to the top's own start run.
.subckt vco_div_behav vctrl out div vdd vss params: f0=500e6 kvco=200e6 vc0=0.6 cin=1f n=10
+ ddelay=1p dedge=30p
cin vctrl vss {cin}
avco vctrl clock osc
.model osc d_osc(cntl_array=[0 {vdd}] freq_array=[{f0-kvco*vc0} {f0+kvco*(vdd-vc0)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
adiv clock divided divide
.model divide d_fdiv(div_factor={n} rise_delay={ddelay} fall_delay={ddelay})
aout [clock] [out] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
adivout [divided] [div] todivider
.model todivider dac_bridge(out_low=0 out_high={vdd} t_rise={dedge} t_fall={dedge})
.ends vco_div_behav

* divider by n
.subckt div_behav clk out vdd vss params: n=10
ain [clk] [clock] todigital
.model todigital adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1e-12 fall_delay=1e-12)
adiv clock divided divide
.model divide d_fdiv(div_factor={n} rise_delay=1e-12 fall_delay=1e-12)
aout [divided] [out] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends div_behav

* static PFD with a 100 ps reset delay
.subckt pfd_behav ref div up dn upb dnb vdd vss
ain [ref div] [refd divd] todigital
.model todigital adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1e-12 fall_delay=1e-12)
ahigh high pullup
.model pullup d_pullup
alow low pulldown
.model pulldown d_pulldown
aup high refd low clear upd upbd flop
adn high divd low clear dnd dnbd flop
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
aand [upd dnd] reset both
.model both d_and(rise_delay=100e-12 fall_delay=1e-12)
aclear reset clear buffer
.model buffer d_buffer(rise_delay=1e-12 fall_delay=1e-12)
aout [upd dnd upbd dnbd] [up dn upb dnb] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends pfd_behav

* charge pump: icp out of up, into dn
.subckt cp_behav up dn out vdd vss params: icp=20u
bcp vss out i = {icp}*(v(up,vss)-v(dn,vss))/v(vdd,vss)
.ends cp_behav
