* Wake-up sequencer

.subckt wake_seq CLK PD BG RLS READY DVDD DVSS

* Sample the logic inputs at DVDD/2
* The bridges are ground referenced and take their levels from the corner
* parameter dvdd, so DVSS must sit at 0 V and neither supply pin carries current.
ain [CLK PD BG] [clk_d pd_d bg_d] wake_in
.model wake_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p)

* Run the sequencer RTL in Icarus
alogic [clk_d pd_d bg_d] [rls_d ready_d] wake_logic
.model wake_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/seq/wake_seq.vvp"] delay=100p)

* Drive the outputs at DVDD levels
aout [rls_d ready_d] [RLS READY] wake_out
.model wake_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p)

.ends wake_seq
