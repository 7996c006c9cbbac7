* Sub-carrier park: VCTRL against VTUNE at the end of the 200 ns off-time
.param vtune_v=0.45 upset=0.1

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
Ven en 0 0
Vdata datax 0 0.6
Rdata datax data 10k
Vtune vtunex 0 {vtune_v}
Rtune vtunex vtune 1k
Vtrim trimx 0 {vdd}
Rtrim trimx trim 1k

* BLOCK AND LOAD
Xsc vdd 0 en data trim trim trim vtune vctrl subcarrier
Venvco envcox 0 0
Renvco envcox envco 1k
Xvco vdd vdd vdd 0 envco vctrl out vco_core

* UPSET
* The largest a burst can leave is half the last code's window on VCTRL, with
* C_int at the same distance on the other side, so Cc holds a whole window.
* 0.1 V covers code 7 at every corner (92 mV at ff_hot). EN is low from the start.
.ic v(vctrl)={vtune_v+upset} v(xsc.tri)={vtune_v-upset} v(xsc.int)={vtune_v-upset}

* RUN
* VTUNE covers the union of every corner's range, 0.15 to 0.80 V.
.control
save vctrl vtune
let worst = 0
foreach vt 0.15 0.25 0.35 0.45 0.55 0.65 0.8
  foreach sign 1 -1
    alterparam vtune_v = $vt
    let up = $sign * 0.1
    alterparam upset = $&up
    reset
    tran 0.2n 200n 0 0.5n
    let diff = v(vctrl) - v(vtune)
    meas tran start find diff at=0.5n
    meas tran err find diff at=200n
    let err_mv = abs(err) * 1e3
    echo "vtune $vt start_v $&start error_mv $&err_mv"
    if err_mv > worst
      let worst = err_mv
    end
    destroy
  end
end
let park_err_mv = worst
print park_err_mv
.endc
