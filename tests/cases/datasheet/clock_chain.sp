clock chains of three for nushift.datasheet.clock_bench, with a cell off the clock and a control block
.param period=2n tr=40p
VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}
VCLK clk 0 PULSE(0 {vdd} 0 {tr} {tr} {period/2-tr} {period})

XN1 clk n1 vddh vddl 0 nu_clkbuf_x8
XN2 n1 n2 vddh vddl 0 nu_clkbuf_x8
XN3 n2 n3 vddh vddl 0 nu_clkbuf_x8
CN1 n1 0 50f
CN2 n2 0 50f
CN3 n3 0 50f

XK1 k1 clk vddh 0 sg13g2_buf_8
XK2 k2 k1 vddh 0 sg13g2_buf_8
XK3 k3 k2 vddh 0 sg13g2_buf_8
CK1 k1 0 50f
CK2 0 k2 50f
CK3 k3 0 50f

XA an_in an_out vddh vddl 0 nu_clkbuf_x8
VAN an_in 0 0

.tran 1p 4n
.control
* held apart from the netlist
let cload = 1
run
quit
.endc
.end
