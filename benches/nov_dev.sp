* nov_dev: kaudet_nov delay from CLK to phi and sclk, both edges (block characterisation deck)
* CLK from the bench through 50 ohm, 2 ns edges, 100 us period, high 10 us.
* Loads: phi 40 fF (reset switch gates, kit capacitor stand-in), sclk 10 fF (logic input).
Vdd vddd 0 {vddd}
Vclk clks 0 PULSE(0 {vddd} 20u 2n 2n 10u 100u)
Rclk clks clk 50
Cclk clk 0 20f
Xn clk phi sclk vddd 0 kaudet_nov
Cphi phi 0 40f
Csclk sclk 0 10f
.control
set num_threads=1
option method=gear
tran 10n 240u
meas tran vhi find v(vddd) at=1u
let th = vhi/2
meas tran tcr when v(clk)=th rise=2
meas tran tcf when v(clk)=th fall=2
meas tran tpr when v(phi)=th rise=2
meas tran tpf when v(phi)=th fall=2
meas tran tsr when v(sclk)=th rise=2
meas tran tsf when v(sclk)=th fall=2
let td_rise_us = (tpr - tcr)*1e6
let td_fall_us = (tpf - tcf)*1e6
let tds_rise_us = (tsr - tcr)*1e6
let tds_fall_us = (tsf - tcf)*1e6
meas tran iavg avg i(Vdd) from=100u to=200u
let idd_ua = -iavg*1e6
echo "td_rise_us = $&td_rise_us"
echo "td_fall_us = $&td_fall_us"
echo "sclk_rise_us = $&tds_rise_us"
echo "sclk_fall_us = $&tds_fall_us"
echo "idd_ua = $&idd_ua"
.endc
.end
