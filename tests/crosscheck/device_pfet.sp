* UFTEX device cross-check: sky130_fd_pr__pfet_01v8, tt, 25 C
* ============================================================================
*  device_pfet.sp  Independent p-channel sweep for the device figures
* ============================================================================
.lib "{{models}}" tt
.options reltol=1e-3 abstol=1e-12 gmin=1e-12
.temp 25

* ----------------------------------------------------------------------------
*  Gate drive
* ----------------------------------------------------------------------------
* The swept source holds |Vgs| and the gate is its negative. The low and high
* gates sit 10 mV either side of it in magnitude, so the derivatives are
* differences between devices at one sweep point.
vsweep  sweep     0         0
egate   gate      0         sweep 0 -1
vlow    gate_low  gate      0.01
vhigh   gate      gate_high 0.01

* ----------------------------------------------------------------------------
*  Linear devices, Vds = -50 mV
* ----------------------------------------------------------------------------
vdrain_low   drain_low   0 -0.05
vsource_low  source_low  0 0
vbulk_low    bulk_low    0 0
xlow  drain_low gate_low source_low bulk_low sky130_fd_pr__pfet_01v8
+ w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

vdrain_mid   drain_mid   0 -0.05
vsource_mid  source_mid  0 0
vbulk_mid    bulk_mid    0 0
xmid  drain_mid gate source_mid bulk_mid sky130_fd_pr__pfet_01v8
+ w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

vdrain_high  drain_high  0 -0.05
vsource_high source_high 0 0
vbulk_high   bulk_high   0 0
xhigh drain_high gate_high source_high bulk_high sky130_fd_pr__pfet_01v8
+ w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Source currents of the three devices, which are negative, in A/V and A/V^2
bslope     slope     0 v=(i(vsource_low) - i(vsource_high)) / 0.02
bcurvature curvature 0 v=-(i(vsource_high) - 2 * i(vsource_mid) + i(vsource_low)) / 1e-4

* ----------------------------------------------------------------------------
*  Saturation device, Vds = -VDD
* ----------------------------------------------------------------------------
vdrain_sat   drain_sat   0 -1.8
vsource_sat  source_sat  0 0
vbulk_sat    bulk_sat    0 0
xsat  drain_sat gate source_sat bulk_sat sky130_fd_pr__pfet_01v8
+ w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
*  Sweep and measurements
* ----------------------------------------------------------------------------
* The sweep runs 10 mV past VDD because a find at the last point is refused.
.dc vsweep -0.6 1.81 0.001

* The curvature peaks at Vth_sd and falls through zero for the last time at
* the gm peak. The swing is read between 1e-17, 1e-16 and 1e-15 A, where it
* is flat at 25 C.
.meas dc curvature_peak_at  max_at v(curvature) from=0 to=1.8
.meas dc gm_peak_at         when   v(curvature)=0 fall=last
.meas dc gm_peak            find   v(slope)       when v(curvature)=0 fall=last
.meas dc gm_peak_id         find   i(vsource_mid) when v(curvature)=0 fall=last
.meas dc start_current      find   i(vsource_mid) at=-0.6
.meas dc swing_base_at      when   i(vsource_mid)=-1e-17 fall=1
.meas dc swing_low_at       when   i(vsource_mid)=-1e-16 fall=1
.meas dc swing_high_at      when   i(vsource_mid)=-1e-15 fall=1
.meas dc on_drain           find   i(vdrain_sat)  at=1.8
.meas dc on_source          find   i(vsource_sat) at=1.8
.meas dc off_drain          find   i(vdrain_sat)  at=0
.meas dc off_source         find   i(vsource_sat) at=0
.meas dc off_bulk           find   i(vbulk_sat)   at=0
.end
