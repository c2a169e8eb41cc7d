* start-up search in the loop: trim_search through d_cosim, built by Verilator
* Icarus's library for d_cosim starts only once in an ngspice session, so the first analysis
* of a deck would be its only one with a working search. Verilator's restarts with each.

* 2 MHz clock, made in the event domain so that its edges cost the transient no
* analog breakpoints; it starts high and rises every 500 ns. The logic reset is
* released at 1 us
vclk_control clk_control 0 0
aclk clk_control clk_d clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[2e6 2e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-10 fall_delay=1e-10)
vrstn rstn_source 0 pwl 0 0 1u 0 1.002u {vdd}
rrstn rstn_source rst_n 1k
crstn rst_n 0 5f

* configuration port held idle; a deck that loads the register alters these sources
vcfg_shift cfg_shift_source 0 0
rcfg_shift cfg_shift_source cfg_shift 1k
ccfg_shift cfg_shift 0 5f
vcfg_in cfg_in_source 0 0
rcfg_in cfg_in_source cfg_in 1k
ccfg_in cfg_in 0 5f

abridge_in [rst_n hit cfg_shift cfg_in] [rst_n_d hit_d cfg_shift_d cfg_in_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

asearch [clk_d rst_n_d hit_d cfg_shift_d cfg_in_d]
+ [counting_d gate_enable_d blr_enable_d delay1_d delay0_d
+ d5_d d4_d d3_d d2_d d1_d d0_d half_d done_d tp1_d tp0_d cfg_out_d] search
.model search d_cosim simulation="$ROOT/build/logic/trim_search_cosim.so"

abridge_out [counting_d gate_enable_d blr_enable_d delay1_d delay0_d
+ d5_d d4_d d3_d d2_d d1_d d0_d half_d done_d tp1_d tp0_d cfg_out_d]
+ [counting_source gate_enable_source blr_enable_source delay1_source delay0_source
+ d5_source d4_source d3_source d2_source d1_source d0_source half_source done
+ tp1_logic tp0_logic cfg_out] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* the search holds every code line low at the operating point
.param nodeset_code = 0

* code lines behind 1 kOhm
rd5 d5_source d5 1k
rd4 d4_source d4 1k
rd3 d3_source d3 1k
rd2 d2_source d2 1k
rd1 d1_source d1 1k
rd0 d0_source d0 1k
rhalf half_source half 1k
ccfg_out cfg_out 0 5f

* mode lines behind 1 kOhm
rcounting counting_source counting 1k
ccounting counting 0 5f
rgate_enable gate_enable_source gate_enable 1k
cgate_enable gate_enable 0 5f
rblr_enable blr_enable_source blr_enable 1k
cblr_enable blr_enable 0 5f
rdelay1 delay1_source delay1 1k
cdelay1 delay1 0 5f
rdelay0 delay0_source delay0 1k
cdelay0 delay0 0 5f
