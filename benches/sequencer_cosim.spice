* sequencer through d_cosim, with kit buffers on the outputs

.subckt sequencer_cosim CLK PD BIAS_ON BOOST CLAMP READY VDDL VSS

* inputs
* in_low equals in_high, so that an edge never passes through an unknown state
* and counts twice as a posedge in icarus
ainputs [%vd(CLK VSS) %vd(PD VSS) %vd(startup VSS)]
+ [clock_digital pd_pin_digital started] sequencer_input
.model sequencer_input adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+ rise_delay=1p fall_delay=1p

* power-on reset
* d_cosim sets the inputs of icarus before the processes of the rtl have
* started, so a pd already high at time 0 would never reset the flip-flops.
* pd is held low in the rtl for the first 10 ps and rises there instead.
vstartup startup VSS pwl(0 0 10p {vlogic})
astartup [pd_pin_digital started] pd_digital startup_gate
.model startup_gate d_and rise_delay=1p fall_delay=1p

* rtl in icarus
* ports are taken in the order of the module's declaration, inputs first
* ngspice lowercases sim_args, so the bench links build/rtl/sequencer.vvp into its run folder
* under this name rather than giving the whole path
asequencer [clock_digital pd_digital]
+ [bias_on_digital boost_digital clamp_digital ready_digital] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["./sequencer.vvp"] delay=100p

* outputs
aoutputs [bias_on_digital boost_digital clamp_digital ready_digital]
+ [%vd(bias_on_drive VSS) %vd(boost_drive VSS) %vd(clamp_drive VSS) %vd(ready_drive VSS)]
+ sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ input_load=1f t_rise=50p t_fall=50p

xbias_on_buffer BIAS_ON bias_on_drive VDDL VSS sg13g2_buf_2
xboost_buffer BOOST boost_drive VDDL VSS sg13g2_buf_2
xclamp_buffer CLAMP clamp_drive VDDL VSS sg13g2_buf_2
xready_buffer READY ready_drive VDDL VSS sg13g2_buf_2

.ends sequencer_cosim
