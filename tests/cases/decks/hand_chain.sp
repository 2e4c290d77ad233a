@TITLE@
* Two sg13g2_buf_2 and an enabled sg13g2_lgcp_1 in series, written out plainly,
* with the clock's edge times fixed in advance

.option @OPTIONS@
.temp @TEMP@
@MODELS@

@SUBCKTS@

* Drive supplies, the enable and the clock
vvdd VDD 0 @VDD@
vvss VSS 0 0
venable enable 0 @VDD@
vclk a 0 pwl(@CLK@)

* Chain: a, b, c, then GCLK into its load
xfirst b a VDD VSS sg13g2_buf_2
xsecond c b VDD VSS sg13g2_buf_2
xgate gclk c enable VDD VSS sg13g2_lgcp_1
cload gclk 0 @LOAD@

.control
set num_threads=1
tran 2.5e-12 @TSTOP@
meas tran chain_rise trig v(a) val=@HALF@ rise=1 targ v(gclk) val=@HALF@ rise=1
meas tran chain_fall trig v(a) val=@HALF@ fall=1 targ v(gclk) val=@HALF@ fall=1
meas tran second_rise trig v(b) val=@HALF@ rise=1 targ v(c) val=@HALF@ rise=1
meas tran gate_fall trig v(c) val=@HALF@ fall=1 targ v(gclk) val=@HALF@ fall=1
echo "chain_rise = $&chain_rise"
echo "chain_fall = $&chain_fall"
echo "second_rise = $&second_rise"
echo "gate_fall = $&gate_fall"
quit
.endc
.end
