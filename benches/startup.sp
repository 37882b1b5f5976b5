* ============================================================================
* startup.sp    bias start-up from fast and slow supply ramps
* ============================================================================

.include spice/comtap_bias.spice

.param tstart = 10u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Each ramped copy of the bias has its own supply, so both ramps run in one
* transient. Both start from 0 V, where the core sits in its zero state.
vdd      vdd      0 {vdd}
vss      vss      0 0
vfast    vdd_fast 0 pwl(0 0 {tstart} 0 {tstart + 1u} {vdd})
vslow    vdd_slow 0 pwl(0 0 {tstart} 0 {tstart + 1m} {vdd})

* ----------------------------------------------------------------------------
* Running copy
* ----------------------------------------------------------------------------
* The third copy sits on the steady supply and gives the running value of
* every output. The core also has a zero-current solution, so its operating
* point starts from the running state and the deck checks that it stays there.
xrun      vdd vss vdd r_ota r_ref r_mid r_bus comtap_bias
.nodeset  v(xrun.ng)=0.4 v(xrun.pg)={vdd - 0.5}
vota_run  vdd r_ota_s 0
vref_run  vdd r_ref_s 0
vmid_run  vdd r_mid_s 0
vbus_run  vdd r_bus_s 0
xr_ota    r_ota r_ota r_ota_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_ref    r_ref r_ref r_ref_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_mid    r_mid r_mid r_mid_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_bus    r_bus r_bus r_bus_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Fast ramp, 1 us
* ----------------------------------------------------------------------------
xfast     vdd_fast vss vdd_fast f_ota f_ref f_mid f_bus comtap_bias
vota_fast vdd_fast f_ota_s 0
vref_fast vdd_fast f_ref_s 0
vmid_fast vdd_fast f_mid_s 0
vbus_fast vdd_fast f_bus_s 0
xf_ota    f_ota f_ota f_ota_s vdd_fast sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf_ref    f_ref f_ref f_ref_s vdd_fast sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf_mid    f_mid f_mid f_mid_s vdd_fast sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf_bus    f_bus f_bus f_bus_s vdd_fast sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Slow ramp, 1 ms
* ----------------------------------------------------------------------------
xslow     vdd_slow vss vdd_slow s_ota s_ref s_mid s_bus comtap_bias
vota_slow vdd_slow s_ota_s 0
vref_slow vdd_slow s_ref_s 0
vmid_slow vdd_slow s_mid_s 0
vbus_slow vdd_slow s_bus_s 0
xs_ota    s_ota s_ota s_ota_s vdd_slow sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_ref    s_ref s_ref s_ref_s vdd_slow sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_mid    s_mid s_mid s_mid_s vdd_slow sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_bus    s_bus s_bus s_bus_s vdd_slow sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save vdd vdd_fast vdd_slow xfast.kick xslow.kick
+    vota_fast#branch vref_fast#branch vmid_fast#branch vbus_fast#branch
+    vota_slow#branch vref_slow#branch vmid_slow#branch vbus_slow#branch
+    vota_run#branch vref_run#branch vmid_run#branch vbus_run#branch
+    @m.xslow.xsu24.msky130_fd_pr__pfet_01v8[id] @m.xslow.xinject.msky130_fd_pr__nfet_01v8[id]
* Gear integration, because trapezoidal ringing on the diode branch
* current reads as a false 1 % ripple
option method=gear

* ----------------------------------------------------------------------------
* Running values
* ----------------------------------------------------------------------------
let supply = 0
let running_ota = 0
let running_ref = 0
let running_mid = 0
let running_bus = 0
let running = 0
op
let supply = v(vdd)
let running_ota = i(vota_run)
let running_ref = i(vref_run)
let running_mid = i(vmid_run)
let running_bus = i(vbus_run)

* In the zero state ib_ota is leakage, far below a fifth of its 0.5 uA. The
* figures are then left unprinted, so that the rows fail as unmeasured.
let running = running_ota gt 1e-7
foreach output ota ref mid bus
  let running_ua = running_$output * 1e6
  echo "ib_$output running: $&running_ua uA"
end

tran 20n 1.4m 0 1u

* ----------------------------------------------------------------------------
* Settling and final currents after each ramp
* ----------------------------------------------------------------------------
* t_us counts from 90 % of the supply until ib_ota stays within 5 % of its
* running value, up to the end of the run if it never does.
if running
  foreach ramp fast slow
    let above = v(vdd_$ramp) gt 0.9 * supply
    let t90 = vecmin(time + 1 - above)
    let current = i(vota_$ramp)
    let outside = abs(current - running_ota) gt 0.05 * running_ota
    let last = vecmax(outside * time)
    let t_us = (last - t90) * 1e6
    if t_us lt 0
      let t_us = 0
    end
    echo "t_us = $&t_us"

    let error_pct = 0
    foreach output ota ref mid bus
      let current = i(v{$output}_$ramp)
      let final = current[length(current) - 1]
      let error = abs(final - running_$output) / running_$output * 100
      let final_ua = final * 1e6
      echo "ib_$output after the $ramp ramp: $&final_ua uA, $&error % from running"
      let error_pct = max(error_pct, error)
    end
    echo "current_error_pct = $&error_pct"
  end
else
  echo "startup: the running copy's operating point is in the zero state"
end

* ----------------------------------------------------------------------------
* Start-up current once running
* ----------------------------------------------------------------------------
let pullup = @m.xslow.xsu24.msky130_fd_pr__pfet_01v8[id]
let inject = @m.xslow.xinject.msky130_fd_pr__nfet_01v8[id]
let n = length(pullup) - 1
let istart_na = (abs(pullup[n]) + abs(inject[n])) * 1e9
echo "istart_na = $&istart_na"
.endc

.end
