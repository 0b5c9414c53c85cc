* ==============================================================================
* idle_measure.spice          Idle current of the released and powered-down states
* ==============================================================================
* Control lines, included inside the .control block of the idle deck after
* its transient, and by the known-answer tests of tests/cases/measure.

* Released, clock gated after reset release
meas tran pgood_on  avg i(vpgood) from=6u to=8u
meas tran clamp_on  avg i(vclamp) from=6u to=8u
meas tran seq_on    avg i(vseq)   from=6u to=8u
meas tran rst_on    avg v(rst_n)  from=6u to=8u
meas tran rail_on   avg v(vdd)    from=6u to=8u

* Powered down with the switch open
meas tran pgood_pd  avg i(vpgood) from=10u to=12u
meas tran clamp_pd  avg i(vclamp) from=10u to=12u
meas tran seq_pd    avg i(vseq)   from=10u to=12u
meas tran rst_pd    avg v(rst_n)  from=10u to=12u
meas tran sw_pd     avg v(sw_on)  from=10u to=12u

* Both windows must be in the state that they are named for
let released_frac = rst_on/rail_on
echo "released_frac = $&released_frac"
if released_frac < 0.8
  echo "Error: RST_N is not released in the first window, $&rst_on V"
end
if (rst_pd > 0.1) or (sw_pd > 0.1)
  echo "Error: RST_N or SW_ON is still high in power-down"
end

let released_ua = 1e6*(pgood_on + clamp_on + seq_on)
let powerdown_ua = 1e6*(pgood_pd + clamp_pd + seq_pd)
echo "released_ua = $&released_ua"
echo "powerdown_ua = $&powerdown_ua"
if released_ua > powerdown_ua
  let current_ua = released_ua
  let pgood_ua = 1e6*pgood_on
  let clamp_ua = 1e6*clamp_on
  let seq_ua = 1e6*seq_on
else
  let current_ua = powerdown_ua
  let pgood_ua = 1e6*pgood_pd
  let clamp_ua = 1e6*clamp_pd
  let seq_ua = 1e6*seq_pd
end
echo "current_ua = $&current_ua"
echo "pgood_ua = $&pgood_ua"
echo "clamp_ua = $&clamp_ua"
echo "seq_ua = $&seq_ua"
