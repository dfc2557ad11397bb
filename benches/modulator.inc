* DOBEX on its bench: supplies, references, clock and enable through their source impedances
.param tclk = {1/38.4meg}
.param t_en = 100p

xdut vdd 0 inp inn vrefp vrefn vcm clk en test bs test_done test_fail dobex
vdd vdd 0 {vdd}
vrefp refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn refn_src 0 {vrefn}
rrefn refn_src vrefn 10
vcm cm_src 0 {vcm}
rcm cm_src vcm 10
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {tclk/2 - 100p} {tclk})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {t_en} {vdd})
ren en_src en 50
vtest test_src 0 {test_v}
rtest test_src test 50
cbs bs 0 100f
cdone test_done 0 100f
cfail test_fail 0 100f

* signal through 100 ohm a side
rinp inp_src inp 100
rinn inn_src inn 100
