* Maytrip sequencer co-simulation

.subckt maytrip_seq_cosim VDD VSS STROBE RST_N FLAG RANGE_SEL EN EVAL RSEL BOOST_EN

* Buffer inputs
* A kit buffer on each input gives the driving stage its real load and
* rail-to-rail edges, so the bridge threshold at half the lowest rail is
* crossed within tens of picoseconds at any rail from 1.00 to 1.32 V.
xin_strobe strobe_buf STROBE VDD VSS sg13g2_buf_1
xin_reset reset_buf RST_N VDD VSS sg13g2_buf_1
xin_flag flag_buf FLAG VDD VSS sg13g2_buf_1
xin_range range_buf RANGE_SEL VDD VSS sg13g2_buf_1

* Convert inputs to logic
* One threshold and no band between the levels, because an unknown on clk
* would clock the flops twice (0 to x and x to 1 are both rising edges).
aadc [strobe_buf reset_buf flag_buf range_buf]
+ [strobe_logic reset_logic flag_logic range_logic] seq_adc
.model seq_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p

* Run sequencer logic
* The deck defines maytrip_seq_logic, since only the deck's sim_args path
* gets the run folder's project root:
*   .model maytrip_seq_logic d_cosim simulation="ivlng" delay=100p
*   + sim_args=["$ROOT/build/rtl/maytrip_seq.vvp"]
* ngspice lowercases sim_args, so a run by hand needs a link named $root to
* the project's root in its run folder.
* Drive RST_N low with a falling edge after time zero. The co-simulation
* sets its inputs before the logic waits on them, so a reset held low from
* time zero acts only at the first STROBE rise, and EVAL is unknown for the
* first STROBE high phase.
aseq [strobe_logic reset_logic flag_logic range_logic]
+ [en_logic eval_logic rsel_logic boost_logic] maytrip_seq_logic

* Convert outputs to levels
* The high level is the top of the rail range, so the kit buffers' input
* PMOS is off and draws no crowbar current at any rail from 1.00 to 1.32 V.
adac [en_logic eval_logic rsel_logic boost_logic]
+ [en_level eval_level rsel_level boost_level] seq_dac
.model seq_dac dac_bridge out_low=0 out_high=1.32 out_undef=0.66
+ input_load=1f t_rise=100p t_fall=100p

* Buffer outputs
* EVAL fans out to the compare, equaliser and latch, so it gets buf_2.
xout_en EN en_level VDD VSS sg13g2_buf_1
xout_eval EVAL eval_level VDD VSS sg13g2_buf_2
xout_rsel RSEL rsel_level VDD VSS sg13g2_buf_1
xout_boost BOOST_EN boost_level VDD VSS sg13g2_buf_1

.ends maytrip_seq_cosim
