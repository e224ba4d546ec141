headroom bench of lpf4
* ------------------------------------------------------------------------------
* headroom.spice : least VDS - VDSAT of every stack at full scale
* ------------------------------------------------------------------------------
.include design/lpf4.spice

* ------------------------------------------------------------------------------
* Supply, front end and ADC load
* ------------------------------------------------------------------------------
vsup   vsrc   0      {vdd}
rsup   vsrc   vdd    1
vhalf  half   0      {vdd/2}
itone1 vcm    srcn   sin(0 1u 5k 200u)
itone2 vcm    srcn   sin(0 1u 5.5k 200u)
.include bench/fixture.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The two tones of the im3 bench (1 uA peak each, 2 uA peak together) over one
* full beat from 500 us. Device parameters are read, so the bench runs on the
* schematic: signoff sim signoff/lowpass.toml headroom --schematic. M2 of each
* core works in the linear region by design and the MOS capacitors MC3, MC4
* carry no current, so none of them is counted. Each group prints its least
* margin in mV.
.options method=gear
.control
set num_threads=1
save none
foreach integrator xdut.xi1 xdut.xi2 xdut.xi3 xdut.xi4
  foreach core xa xb
    foreach device xm1 xm3 xm4 xm5 xm6 xm9 xm10 xm15 xm16 xm17 xm18
      save @m.{$integrator}.{$core}.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.{$integrator}.{$core}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    end
    foreach device xm7 xm8 xm11 xm12 xm13 xm14
      save @m.{$integrator}.{$core}.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.{$integrator}.{$core}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
    end
  end
  foreach device xm9 xm10 xm11 xm12 xm15 xm17 xm18 xm22 xm23 xm24 xm25 xma2
    save @m.{$integrator}.xs.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.{$integrator}.xs.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  end
  foreach device xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8 xm13 xm14 xm19 xm20 xm21 xma1
    save @m.{$integrator}.xs.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.{$integrator}.xs.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
  end
end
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
tran 0.5u 2.5m 500u 0.5u

* Least margin of a list of devices of one kind
define worst(a) vecmin(a)
set group = core
let least_core = 1e6
foreach integrator xdut.xi1 xdut.xi2 xdut.xi3 xdut.xi4
  foreach core xa xb
    foreach device xm1 xm3 xm4 xm5 xm6 xm9 xm10 xm15 xm16 xm17 xm18
      let margin = 1000 * worst(abs(@m.{$integrator}.{$core}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$integrator}.{$core}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
      if margin < least_core
        let least_core = margin
        set where_core = "{$integrator}.{$core}.{$device}"
      end
    end
    foreach device xm7 xm8 xm11 xm12 xm13 xm14
      let margin = 1000 * worst(abs(@m.{$integrator}.{$core}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$integrator}.{$core}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
      if margin < least_core
        let least_core = margin
        set where_core = "{$integrator}.{$core}.{$device}"
      end
    end
  end
end
let least_subtractor = 1e6
foreach integrator xdut.xi1 xdut.xi2 xdut.xi3 xdut.xi4
  foreach device xm9 xm10 xm11 xm12 xm15 xm17 xm18 xm22 xm23 xm24 xm25 xma2
    let margin = 1000 * worst(abs(@m.{$integrator}.xs.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$integrator}.xs.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin < least_subtractor
      let least_subtractor = margin
      set where_subtractor = "{$integrator}.xs.{$device}"
    end
  end
  foreach device xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8 xm13 xm14 xm19 xm20 xm21 xma1
    let margin = 1000 * worst(abs(@m.{$integrator}.xs.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$integrator}.xs.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin < least_subtractor
      let least_subtractor = margin
      set where_subtractor = "{$integrator}.xs.{$device}"
    end
  end
end
let least_mirrors = 1e6
foreach mirror xdut.xc1 xdut.xc2 xdut.xc3
  foreach device xm3 xm4 xm7 xm8 xm11 xm12 xm15 xm18 xm21 xm24
    let margin = 1000 * worst(abs(@m.{$mirror}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$mirror}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin < least_mirrors
      let least_mirrors = margin
      set where_mirrors = "{$mirror}.{$device}"
    end
  end
  foreach device xm1 xm2 xm5 xm6 xm9 xm10 xm13 xm14 xm16 xm17 xm19 xm20 xm22 xm23
    let margin = 1000 * worst(abs(@m.{$mirror}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$mirror}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin < least_mirrors
      let least_mirrors = margin
      set where_mirrors = "{$mirror}.{$device}"
    end
  end
end
foreach device xm3 xm4 xm7 xm8 xm11 xm12 xm15 xm16 xm19 xm22
  let margin = 1000 * worst(abs(@m.xdut.xc4.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xc4.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  if margin < least_mirrors
    let least_mirrors = margin
    set where_mirrors = "xdut.xc4.{$device}"
  end
end
foreach device xm1 xm2 xm5 xm6 xm9 xm10 xm13 xm14 xm17 xm18 xm20 xm21
  let margin = 1000 * worst(abs(@m.xdut.xc4.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xc4.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
  if margin < least_mirrors
    let least_mirrors = margin
    set where_mirrors = "xdut.xc4.{$device}"
  end
end
let least_input = 1e6
foreach device xmci xmsi xmcm xmsm xmnn xmnp
  let margin = 1000 * worst(abs(@m.xdut.xin.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xin.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  if margin < least_input
    let least_input = margin
    set where_input = "xdut.xin.{$device}"
  end
end
foreach device xmpi xmpic xmpm xmpmc xmpn xmpnc xmpp xmppc
  let margin = 1000 * worst(abs(@m.xdut.xin.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xin.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
  if margin < least_input
    let least_input = margin
    set where_input = "xdut.xin.{$device}"
  end
end
echo "core_mv = $&least_core"
echo "subtractor_mv = $&least_subtractor"
echo "mirrors_mv = $&least_mirrors"
echo "input_mv = $&least_input"
echo "least at: core $where_core, subtractor $where_subtractor, mirrors $where_mirrors, input $where_input"
.endc
.end
