* supply testbenches' stimulus: code 15, TRIM 7, three 40 us PHASE cycles

* supplies through their source resistance
Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 10
Vout_source vout_source 0 {vout}
Rout vout_source vout 1

* 25 kHz PHASE, high for the 15 us NMOS phase, 5 ns edges through 1 kOhm
Vphase phase_source 0 PWL(0 0 10u {vdd} 80u {vdd} 80.005u 0 105u 0 105.005u {vdd}
+ 120u {vdd} 120.005u 0 145u 0 145.005u {vdd} 160u {vdd} 160.005u 0 185u 0 185.005u {vdd})
Rphase phase_source phase 1k

* code 15 and nominal trim through 10 kOhm
Vcode code_source 0 PWL(0 0 10u {vdd})
Rcode0 code_source code0 10k
Rcode1 code_source code1 10k
Rcode2 code_source code2 10k
Rcode3 code_source code3 10k
Vtrim_high trim_high 0 PWL(0 0 10u {vdd})
Rtrim0 trim_high trim0 10k
Rtrim1 trim_high trim1 10k
Rtrim2 trim_high trim2 10k
Rtrim3 0 trim3 10k

* switch node held low, as between pulses
Rsw vsw 0 1k

* power PMOS gate driver on VOUT
XMdrive_p pgate pmos_on vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdrive_n pgate pmos_on 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cgate pgate 0 200f
