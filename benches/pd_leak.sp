pd_leak: whole transmitter powered down, worst over the ends of VTUNE, DATA and TRIM
.include spice/lofsweep_tx.spice
.include benches/lmatch.spice

.param vtune_v=0.25 data_v=0 trim_v=0

* SUPPLIES
VOSC vdd_osc 0 {vdd}
VPA vdd_pa 0 {vdd_pa}

* INPUTS THROUGH THEIR SOURCE RESISTANCES, EN HELD LOW
VEN en_src 0 0
REN en_src en 1k
VTU vtune_src 0 {vtune_v}
RTU vtune_src vtune 1k
VDA data_src 0 {data_v}
RDA data_src data 10k
VTR trim_src 0 {trim_v}
RT2 trim_src trim2 1k
RT1 trim_src trim1 1k
RT0 trim_src trim0 1k

Xtx vdd_osc vdd_pa 0 en vtune trim2 trim1 trim0 data rfout lofsweep_tx
Xlm rfout load lmatch

.csparam vdd_now={vdd}
.csparam vtune_top={vdd-0.15}
.control
save i(vosc) i(vpa)
foreach tune 0.25 $&vtune_top
  foreach data 0 $&vdd_now
    foreach code 0 $&vdd_now
      alterparam vtune_v=$tune
      alterparam data_v=$data
      alterparam trim_v=$code
      reset
      tran 5n 2u
      meas tran iosc avg i(vosc) from=1.5u to=2u
      meas tran ipa avg i(vpa) from=1.5u to=2u
      let ipd = -1e6*(iosc+ipa)
      let ipd_osc = -1e6*iosc
      let ipd_pa = -1e6*ipa
      echo "ipd_ua = $&ipd"
      echo "ipd_osc_ua = $&ipd_osc"
      echo "ipd_pa_ua = $&ipd_pa"
      destroy all
    end
  end
end
.endc
.end
