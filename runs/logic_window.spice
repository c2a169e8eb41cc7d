* start-up search in the loop, with the clock running only around the search
* The logic only counts its start wait, so the deck releases rst_n late (search_release) in
* place of clocking thousands of idle cycles; the clock starts 1 us before the release and
* stops after 200 cycles, because every clock edge is a breakpoint of the transient.

vclk clk_source 0 pulse 0 {vdd} {search_release - 1u} 2n 2n 248n 500n 200
rclk clk_source clk 1k
cclk clk 0 5f
vrstn rstn_source 0 pwl 0 0 {search_release} 0 {search_release + 2n} {vdd}
rrstn rstn_source rst_n 1k
crstn rst_n 0 5f

* configuration port held idle; the logic's peaking code is left unconnected, because these
* decks drive tp1 and tp0 themselves
vcfg_shift cfg_shift 0 0
vcfg_in cfg_in 0 0

abridge_in [clk rst_n hit cfg_shift cfg_in] [clk_d rst_n_d hit_d cfg_shift_d cfg_in_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

asearch [clk_d rst_n_d hit_d cfg_shift_d cfg_in_d]
+ [counting_d gate_enable_d blr_enable_d delay1_d delay0_d
+ d5_d d4_d d3_d d2_d d1_d d0_d half_d done_d tp1_d tp0_d cfg_out_d] search
.model search d_cosim simulation="$ROOT/build/logic/trim_search_cosim.so"

abridge_out [counting_d gate_enable_d blr_enable_d delay1_d delay0_d
+ d5_d d4_d d3_d d2_d d1_d d0_d half_d done_d tp1_d tp0_d cfg_out_d]
+ [counting gate_enable blr_enable delay1 delay0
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
