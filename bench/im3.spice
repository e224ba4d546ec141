im3 bench of lpf4
* ------------------------------------------------------------------------------
* im3.spice : two-tone intermodulation of the filter
* ------------------------------------------------------------------------------
.include design/lpf4.spice

* Peak of each tone. Row im3 is judged at 1 uA, the specification's full
* scale, and make dynamic-range sets other peaks with --at tone=...
.param tone = 1u

* ------------------------------------------------------------------------------
* Supply, front end and ADC load
* ------------------------------------------------------------------------------
vsup   vsrc   0      {vdd}
rsup   vsrc   vdd    1
vhalf  half   0      {vdd/2}
itone1 vcm    srcn   sin(0 {tone} 5k 200u)
itone2 vcm    srcn   sin(0 {tone} 5.5k 200u)
.include bench/fixture.spice
.include bench/bias_check.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The tones start at 200 us, once the bias and the common-mode loops have
* settled. The record runs from 500 us for 2 ms (ten periods of 5 kHz, eleven
* of 5.5 kHz) on a uniform 0.5 us grid of 4000 points.
.control
set num_threads=1

* Saved vectors
* Only the output and the VDS and VDSAT of the mirrors and in_stage are kept.
* Those cells are schematics in every run, so their device names hold; the
* extracted int_bal is left to the headroom bench.
save none
save vmout#branch
foreach mirror xdut.xc1 xdut.xc2 xdut.xc3
  foreach device xm3 xm4 xm7 xm8 xm11 xm12 xm15 xm18 xm21 xm24
    save @m.{$mirror}.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.{$mirror}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  end
  foreach device xm1 xm2 xm5 xm6 xm9 xm10 xm13 xm14 xm16 xm17 xm19 xm20 xm22 xm23
    save @m.{$mirror}.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.{$mirror}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
  end
end
foreach device xm3 xm4 xm7 xm8 xm11 xm12 xm15 xm16 xm19 xm22
  save @m.xdut.xc4.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xc4.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device xm1 xm2 xm5 xm6 xm9 xm10 xm13 xm14 xm17 xm18 xm20 xm21
  save @m.xdut.xc4.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xc4.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
end
foreach device xmci xmsi xmcm xmsm xmnn xmnp
  save @m.xdut.xin.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device xmpi xmpic xmpm xmpmc xmpn xmpnc xmpp xmppc
  save @m.xdut.xin.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xin.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
end

tran 0.5u 2499.5u 500u 0.5u

* Headroom over the record
* Least VDS - VDSAT in mV over the whole beat, every saturated device of
* coef1 to coef4 (mirrors_mv) and of in_stage (input_mv).
let least_mirrors = 1e6
foreach mirror xdut.xc1 xdut.xc2 xdut.xc3
  foreach device xm3 xm4 xm7 xm8 xm11 xm12 xm15 xm18 xm21 xm24
    let margin = 1000 * vecmin(abs(@m.{$mirror}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$mirror}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin < least_mirrors
      let least_mirrors = margin
      set where_mirrors = "{$mirror}.{$device}"
    end
  end
  foreach device xm1 xm2 xm5 xm6 xm9 xm10 xm13 xm14 xm16 xm17 xm19 xm20 xm22 xm23
    let margin = 1000 * vecmin(abs(@m.{$mirror}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$mirror}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin < least_mirrors
      let least_mirrors = margin
      set where_mirrors = "{$mirror}.{$device}"
    end
  end
end
foreach device xm3 xm4 xm7 xm8 xm11 xm12 xm15 xm16 xm19 xm22
  let margin = 1000 * vecmin(abs(@m.xdut.xc4.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xc4.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  if margin < least_mirrors
    let least_mirrors = margin
    set where_mirrors = "xdut.xc4.{$device}"
  end
end
foreach device xm1 xm2 xm5 xm6 xm9 xm10 xm13 xm14 xm17 xm18 xm20 xm21
  let margin = 1000 * vecmin(abs(@m.xdut.xc4.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xc4.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
  if margin < least_mirrors
    let least_mirrors = margin
    set where_mirrors = "xdut.xc4.{$device}"
  end
end
let least_input = 1e6
foreach device xmci xmsi xmcm xmsm xmnn xmnp
  let margin = 1000 * vecmin(abs(@m.xdut.xin.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xin.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  if margin < least_input
    let least_input = margin
    set where_input = "xdut.xin.{$device}"
  end
end
foreach device xmpi xmpic xmpm xmpmc xmpn xmpnc xmpp xmppc
  let margin = 1000 * vecmin(abs(@m.xdut.xin.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xin.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
  if margin < least_input
    let least_input = margin
    set where_input = "xdut.xin.{$device}"
  end
end
if $bias_fail
  let least_mirrors = -1000
  let least_input = -1000
end
echo "mirrors_mv = $&least_mirrors"
echo "input_mv = $&least_input"
echo "least at: mirrors $where_mirrors, input $where_input"

* Output record
linearize i(vmout)
let response = i(vmout)
* With a wrong bias no record is written, so the spectrum step fails
if $bias_fail = 0
  set wr_singlescale
  wrdata im3_record.txt response
end
.endc
.end
