* SUPPLY, CLOCK AND RESET
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 24.5n 50n)
Rclk clk_src clk 50
Vrst rstn_src 0 pwl(0 0 32n 0 32.5n {vdd})
Rrst rstn_src rstn 1k

* COMMON MODE AND INPUT
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100
* 1 Vpp differential at the deck's fin, 0.25 V peak on each side
Vinp inp_src 0 sin({vcm} 0.25 {fin} 0 0 0)
Vinn inn_src 0 sin({vcm} -0.25 {fin} 0 0 0)
Rinp inp_src inp 100
Rinn inn_src inn 100

* OUTPUT LOADS
CLP outp 0 1p
CLN outn 0 1p
