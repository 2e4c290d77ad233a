plain deck of tests/cases/designs/two_stage.v
* written line by line from the design and its SDC, not by codrift's deck writer, for its test:
* clock edges at 1.0, 1.5, 2.0, 2.5 and 3.0 ns, 0.161 ns full ramps
* (0.0966 ns from 20 to 80 percent), the reset released at 0.5 ns

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.option reltol=0.001 abstol=1e-10 method=trap

vsupply VDD 0 1.2
vground VSS 0 0
vclk clk 0 pwl(0 0 0.9195n 0 1.0805n 1.2 1.4195n 1.2 1.5805n 0 1.9195n 0 2.0805n 1.2 2.4195n 1.2 2.5805n 0 2.9195n 0 3.0805n 1.2)
vreset rst_n 0 pwl(0 0 0.5n 0 0.6n 1.2)
vdata d 0 1.2

* Q Q_N CLK D RESET_B VDD VSS, and X A VDD VSS
xflop q qn clk d rst_n VDD VSS sg13g2_dfrbp_2
xbuffer x q VDD VSS sg13g2_buf_2

.control
set num_threads=1
tran 1p 3n
meas tran t_launch when v(clk)=0.6 rise=1 td=0.839n
meas tran t_x when v(x)=0.6 cross=1 td=0.839n
let a_x = (t_x - t_launch) * 1e9
print a_x
quit
.endc
.end
