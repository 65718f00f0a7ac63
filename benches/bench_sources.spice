* Cayro bench conditions

* Supply, with the current read from vsup
vsup vdd_source 0 {vdd}
rsup vdd_source VDD 1

* References
vvrefa vrefa_source 0 0.6
rvrefa vrefa_source VREFA 100
vrefp refp_source 0 0.85
rrefp refp_source REFP 100
vrefn refn_source 0 0.35
rrefn refn_source REFN 100
vviset viset_source 0 1.1
rviset viset_source VISET 100
vsbias sbias_source 0 0.7
rsbias sbias_source SBIAS 100

* Clock, power-on reset and power-down release at t_release
vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rclk clk_source CLK 50
vrstn rstn_source 0 pwl(0 0 1u 0 1.001u {vdd})
rrstn rstn_source RST_N 50
vpd pd_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
rpd pd_source PD 50
