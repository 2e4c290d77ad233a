@TITLE@
* One plain transient of sg13g2_sdfbbp_1, every edge time fixed in advance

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
vclk CLK 0 0
vd D 0 0
vscd SCD 0 0
vsce SCE 0 0
vreset RESET_B 0 pwl(@RESET_B@)
vset SET_B 0 pwl(@SET_B@)

@INSTANCE@

.control
set num_threads=1
tran 2.5e-12 @TSTOP@
meas tran q_end find v(Q) at=@TEND@
meas tran q_max max v(Q) from=@TFROM@ to=@TEND@
meas tran q_min min v(Q) from=@TFROM@ to=@TEND@
meas tran qn_max max v(Q_N) from=@TFROM@ to=@TEND@
* Time Q's first fall, where it falls
let t_cross = -1
if q_min lt @HALF@
  meas tran t_first when v(Q)=@HALF@ fall=1 from=@TFROM@
  let t_cross = t_first
end
echo "q_end = $&q_end"
echo "q_max = $&q_max"
echo "q_min = $&q_min"
echo "qn_max = $&qn_max"
echo "t_cross = $&t_cross"
quit
.endc
.end
