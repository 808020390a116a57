Wadrota core free-running frequency at the ends of the trim window

* core, transformer and load
xcore outp outn inj nbias tune4 tune3 tune2 tune1 tune0 dir vdd 0 wadrota_core
xxfmr outp outn vddpa rf_p rf_n wadrota_xfmr
rload rf_p rf_n 50
* Seeded start-up noise, the thermal noise of the 50 ohm load at 27 C held for 100 ps
inoise rf_p rf_n dc 0 trrandom(1 100p 0 1.29u)

* supplies and the injection switch held on through a kit inverter
vdd vdd 0 {vdd}
vddpa vddpa 0 {vdd}
xhold 0 0 0 vdd vdd inj sky130_fd_sc_hd__inv_1

* bias, enabled at 1 ns
xbias en nbias vdd 0 wadrota_bias
v_en en_src 0 pwl(0 0 1n 0 1.1n {vdd})
r_en en_src en 100

* tank code and direction pins through 100 ohm
.param code=4 direction=0
v_tune4 tune4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
r_tune4 tune4_src tune4 100
v_tune3 tune3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
r_tune3 tune3_src tune3 100
v_tune2 tune2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
r_tune2 tune2_src tune2 100
v_tune1 tune1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
r_tune1 tune1_src tune1 100
v_tune0 tune0_src 0 {vdd * (code - 2 * floor(code / 2))}
r_tune0 tune0_src tune0 100
v_dir dir_src 0 {vdd * direction}
r_dir dir_src dir 100

.control
save v(rf_p) v(rf_n)

* one 40 ns run for each code and direction, plots tran1 to tran4
foreach code 4 27
  foreach direction 0 1
    alterparam code = $code
    alterparam direction = $direction
    reset
    echo "core: code $code, dir $direction, 40 ns"
    tran 2p 40n 0 5p

    * settled when both halves of the last 15 ns swing alike
    let vdiff = v(rf_p) - v(rf_n)
    meas tran swing_early pp vdiff from=25n to=32.5n
    meas tran swing_late pp vdiff from=32.5n to=40n
    if (swing_late < 0.05) | (abs(swing_late - swing_early) > 0.1 * swing_late)
      echo "core: code $code, dir $direction has not settled"
      meas tran unsettled when vdiff=100 from=25n
      let settled_ghz = unsettled
    end

    * frequency over 24 periods of rising zero crossings
    meas tran first when vdiff=0 rise=1 from=25n
    meas tran last when vdiff=0 rise=25 from=25n
    let fghz = 24 / (last - first) / 1e9
  end
end

* report
let f_code4_dir0_ghz = tran1.fghz
let f_code4_dir1_ghz = tran2.fghz
let f_code27_dir0_ghz = tran3.fghz
let f_code27_dir1_ghz = tran4.fghz
let above = 100 * ((f_code4_dir0_ghz + f_code4_dir1_ghz) / 2 / 2.4 - 1)
let below = 100 * (1 - (f_code27_dir0_ghz + f_code27_dir1_ghz) / 2 / 2.4)
let trim_margin_pct = (above + below) / 2 - abs(above - below) / 2
print f_code4_dir0_ghz f_code4_dir1_ghz f_code27_dir0_ghz f_code27_dir1_ghz
print above below trim_margin_pct
.endc

.end
