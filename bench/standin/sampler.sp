* sampler stand-in, behavioural

.subckt sampler inp inn clk q qb vdd vss
Bcmp cmp vss v = v(inp,inn) > 0 ? 1 : 0
Bclk clkn vss v = v(clk,vss)/v(vdd,vss)
Aclk [clkn] [dclk] bridge_clk
Acmp [cmp] [dcmp] bridge_data
Aff dcmp dclk NULL NULL dq dqb flop
Aout [dq dqb] [yq yqb] bridge_out
Bq xq vss v = v(yq)*v(vdd,vss)
Bqb xqb vss v = v(yqb)*v(vdd,vss)
Rq xq q 1k
Rqb xqb qb 1k
Cq q vss 8f
Cqb qb vss 8f

* the clock path is 10 ps slower than the data path, which sets a 10 ps aperture delay
.model bridge_clk adc_bridge(in_low=0.5 in_high=0.5 rise_delay=11p fall_delay=11p)
.model bridge_data adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=40p set_delay=40p reset_delay=40p ic=0 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.ends sampler
