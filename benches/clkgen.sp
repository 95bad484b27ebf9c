Monwin clock generator bench: t_d and clk_u duty, with the macro's loads
* clk at 125 MHz (50 ps edges); bias from the bias mirror (ideal 20 uA); clk_rf loaded with 300 fF
* and clk_u with 600 fF (estimated loads of the range finders and of drivers plus units).
vdd vdd 0 {vdd}
ib vdd ibias 20u
xb ibias vbn vbnc vbf vdd 0 bias_mirror
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
xg clk clk_rf clk_u vbn vdd 0 clkgen
crf clk_rf 0 300f
cu clk_u 0 600f
.tran 10p 33n
.control
run
let hv = v(vdd)[0]/2
meas tran td_rise trig v(clk_rf) val=hv rise=3 targ v(clk_u) val=hv rise=3
meas tran td_fall trig v(clk_rf) val=hv fall=3 targ v(clk_u) val=hv fall=3
meas tran tbuf trig v(clk) val=hv rise=3 targ v(clk_rf) val=hv rise=3
meas tran ivdd avg i(vdd) from=17n to=33n
let t_d_ns = td_rise*1e9
let t_d_fall_ns = td_fall*1e9
let t_rf_ps = tbuf*1e12
let duty_u = 0.5 + (td_fall - td_rise)/8e-9
let i_clk_ua = -ivdd*1e6
echo "t_d_ns = $&t_d_ns"
echo "t_d_fall_ns = $&t_d_fall_ns"
echo "t_rf_ps = $&t_rf_ps"
echo "duty_u = $&duty_u"
echo "i_clk_ua = $&i_clk_ua"
.endc
.end
