* the channel's mode lines as the logic drives them after its search, at the reset values of
* the register: counting, restore off, delay code 1; the including deck sets gate_on

vcounting counting_source 0 {vdd}
rcounting counting_source counting 1k
vgate_enable gate_enable_source 0 {vdd * gate_on}
rgate_enable gate_enable_source gate_enable 1k
vblr_enable blr_enable_source 0 0
rblr_enable blr_enable_source blr_enable 1k
vdelay1 delay1_source 0 0
rdelay1 delay1_source delay1 1k
vdelay0 delay0_source 0 {vdd}
rdelay0 delay0_source delay0 1k
