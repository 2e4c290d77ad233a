@TITLE@
* One plain transient of sg13g2_dfrbp_2, every edge time fixed in advance

.option @OPTIONS@
.temp @TEMP@
@MODELS@

@SUBCKT@

* Drive supplies and loads
vvdd VDD 0 @VDD@
vvss VSS 0 0
cload_q Q 0 @LOAD_Q@
cload_qn Q_N 0 1e-15

* Drive the inputs
vclk CLK 0 pwl(@CLK@)
vd D 0 pwl(@D@)
vreset RESET_B 0 pwl(@RESET_B@)

@INSTANCE@

.control
set num_threads=1
tran 2.5e-12 @TSTOP@
meas tran q_end find v(Q) at=@TEND@
meas tran q_max max v(Q) from=@TFROM@ to=@TEND@
meas tran q_min min v(Q) from=@TFROM@ to=@TEND@
* Time the first crossing in the expected direction, where there is one
let t_cross = -1
if @CROSSED@
  meas tran t_first when v(Q)=@HALF@ @DIR@=1 from=@TFROM@
  let t_cross = t_first
end
echo "q_end = $&q_end"
echo "q_max = $&q_max"
echo "q_min = $&q_min"
echo "t_cross = $&t_cross"
quit
.endc
.end
