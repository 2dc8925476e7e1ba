* nov_dev: kaudet_nov's delay t_d with its real loads, a characterisation deck

* supply and clock as in the pixel bench
Vdd vddd_s 0 {vddd}
Rdd vddd_s vddd 1
Vclk clks 0 PULSE(0 {vddd} 20u 2n 2n 10u 100u)
Rclk clks clk 50
XWclk clk 0 cparasitic c=20f
Xn clk phi sclk cmpclk vddd 0 kaudet_nov
* cmpclk drives the comparator's clock inverter and its wire
XWcmp cmpclk 0 cparasitic c=15f

* phi load, kaudet_cfb with INN and OUT near VREF
Vref vref_s 0 0.37
Rref vref_s vref 1k
Rinn vref inn 1k
Rout vref out 1k
Xcfb inn out phi vref vddd 0 kaudet_cfb
* sclk load, the logic's input buffer and 2 fF
Xsclk sclk_b sclk vddd 0 sg13g2_buf_1
XWsclk sclk_b 0 cparasitic c=2f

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
* supply current, cell and load inverters
meas tran iavg avg i(Vdd) from=100u to=200u
let idd_ua = -iavg*1e6
echo "td_rise_us = $&td_rise_us"
echo "td_fall_us = $&td_fall_us"
echo "sclk_rise_us = $&tds_rise_us"
echo "sclk_fall_us = $&tds_fall_us"
echo "idd_ua = $&idd_ua"
.endc
.end
