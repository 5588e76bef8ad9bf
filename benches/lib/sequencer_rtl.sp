* ==========================================================================
* sequencer_rtl.sp : sequencer RTL driving the channel's controls
* ==========================================================================
* The deck compiles the RTL into sequencer.vvp in its run folder before the
* transient, so the frame runs the logic of this very tree. Each output
* leaves the logic as a 1.2 V edge of 1 ns through 1 kOhm, as a standard cell
* output would, into the channel's level shifters.

.subckt sequencer_rtl clk rst_n start pd pre rst sel sample busy vlog=1.2

.model seq_logic d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
* One threshold at half the supply, because a band between in_low and
* in_high gives the logic an unknown level on every edge, and Verilog counts
* both 0 to x and x to 1 as rising edges of the clock.
.model seq_in    adc_bridge in_low={0.5*vlog} in_high={0.5*vlog}
.model seq_out   dac_bridge out_low=0 out_high={vlog} t_rise=1n t_fall=1n

* clock, reset and start into the logic
Ain   [clk rst_n start]  [clk_d rst_n_d start_d]  seq_in

* sequencer
Aseq  [clk_d rst_n_d start_d]  [pd_d pre_d rst_d sel_d sample_d busy_d]  seq_logic

* outputs to the channel
Aout  [pd_d pre_d rst_d sel_d sample_d busy_d]  [pd_s pre_s rst_s sel_s sample busy]  seq_out
Rpd   pd_s   pd   1k
Rpre  pre_s  pre  1k
Rrst  rst_s  rst  1k
Rsel  sel_s  sel  1k

.ends sequencer_rtl
