pa_drive: CW output power of the output stage driven by an inverter the size of rf_buffer

.include benches/lmatch.spice

.param f0=3.25g
.csparam periods=10
.csparam tstop=100n

* SUPPLIES AND ENABLE
VPA vpa 0 {vdd_pa}
VBUF vbuf 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k

* DRIVER
* The clock starts high so the inverter output starts low, as rf_buffer leaves power-down.
VCLK clk 0 pulse({vdd} 0 0 30p 30p {0.5/f0-30p} {1/f0})
XBP in clk vbuf vbuf sg13_lv_pmos w=4u l=0.13u ng=2
XBN in clk 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* STAGE AND MATCH
XPA vpa 0 en in rfout pa
XLM rfout load lmatch

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* SWEEP EDGES AND CENTRE
foreach freq 2.9e9 3.25e9 3.6e9
  alterparam f0=$freq
  reset
  let f0 = $freq
  let tstep = 1 / (64 * f0)
  save v(load) i(vpa) v(xpa.xstage.bias)
  tran $&tstep $&tstop 0 4p

  * FUNDAMENTAL OVER THE LAST WHOLE PERIODS
  linearize v(load) i(vpa) v(xpa.xstage.bias)
  let count = 64 * $&periods
  let last = length(time) - 1
  let window = time[last - count + 1, last]
  let wave = v(load)[last - count + 1, last]
  let phase = 2 * pi * f0 * window
  let real1 = 2 * mean(wave * cos(phase))
  let imag1 = 2 * mean(wave * sin(phase))
  let vload_mv = 1e3 * sqrt(real1^2 + imag1^2)
  let pout_dbm = 10 * log10((vload_mv / 1e3)^2 / 100 / 1e-3)
  let ipa_ma = -1e3 * mean(i(vpa)[last - count + 1, last])
  let vbias_mv = 1e3 * mean(v(xpa.xstage.bias)[last - count + 1, last])
  let f0_ghz = f0 / 1e9
  print f0_ghz vload_mv pout_dbm ipa_ma vbias_mv
  destroy all
end
.endc

.end
