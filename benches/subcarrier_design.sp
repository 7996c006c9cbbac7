* Sub-carrier design checks: powered-down current at the input ends, window width at each trim code
.param vtune_v=0.45 data_v=0 trim2=0 trim1=0 trim0=0 en_v=0

VDD vdd 0 {vdd}
Ven enx 0 pwl(0 0 10n 0 11n {en_v*vdd})
Ren enx en 1k
Vdata datax 0 {data_v}
Rdata datax data 10k
Vtune vtunex 0 {vtune_v}
Rtune vtunex vtune 1k
Vtrim2 trim2x 0 {trim2*vdd}
Rtrim2 trim2x trim2 1k
Vtrim1 trim1x 0 {trim1*vdd}
Rtrim1 trim1x trim1 1k
Vtrim0 trim0x 0 {trim0*vdd}
Rtrim0 trim0x trim0 1k

Xsc vdd 0 en data trim2 trim1 trim0 vtune vctrl subcarrier
Cvco vctrl 0 80f

.control
save vdd#branch xsc.vhi xsc.vlo

* POWERED DOWN, EVERY END OF VTUNE, DATA AND TRIM
let ipd_worst = 0
foreach vt 0.15 0.8
  foreach dv 0 1
    foreach tr 0 1
      alterparam vtune_v = $vt
      alterparam data_v = $dv
      alterparam trim2 = $tr
      alterparam trim1 = $tr
      alterparam trim0 = $tr
      reset
      tran 1n 400n
      meas tran ipd avg i(vdd) from=300n to=400n
      let ipd_ua = -ipd * 1e6
      if ipd_ua > ipd_worst
        let ipd_worst = ipd_ua
      end
      destroy
    end
  end
end
print ipd_worst

* WINDOW AT EACH CODE, RUNNING WITH DATA AT 0
* The string starts when the park opens, under 100 ns after EN.
alterparam en_v = 1
alterparam vtune_v = 0.45
alterparam data_v = 0
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code / 4)
  let b1 = floor($code / 2) - 2 * b2
  let b0 = $code - 4 * b2 - 2 * b1
  alterparam trim2 = $&b2
  alterparam trim1 = $&b1
  alterparam trim0 = $&b0
  reset
  tran 1n 700n
  meas tran vhi find v(xsc.vhi) at=700n
  meas tran vlo find v(xsc.vlo) at=700n
  let vw = vhi - vlo
  echo "window_code$code = $&vw"
  destroy
end
.endc
