* frozen-phase loop margins of one integrator in both phases, into pm_min and cm_pm_min
* the including deck names the amplifier outputs op/on, its inputs vgp/vgn and its control node cmc,
* puts the probes vtp/vtn and itp/itn at the outputs, and has run frozen_levels.inc
setplot const
let pm_min = 1000
let cm_pm_min = 1000
delete all
save op on lp ln vcmo vgp vgn cmc vtp#branch vtn#branch vcmcs#branch

foreach phase 1 2
  .include freeze.inc

  * differential (1) and common-mode (2) loops broken at the amplifier outputs (Middlebrook)
  * Each probe sets its far side 1 V (ac, at the probe's phase) below the amplifier output, so the
  * far side is reckoned from the outputs and may lie inside a chopper.
  foreach mode 1 2
    if $mode = 1
      alter @vtn[acphase] = 180
      alter @itn[acphase] = 180
    else
      alter @vtn[acphase] = 0
      alter @itn[acphase] = 0
    end
    alter @vtp[acmag] = 1
    alter @vtn[acmag] = 1
    ac dec 20 10 10g
    set voltage_run = $curplot
    alter @vtp[acmag] = 0
    alter @vtn[acmag] = 0
    alter @itp[acmag] = 1
    alter @itn[acmag] = 1
    ac dec 20 10 10g
    alter @itp[acmag] = 0
    alter @itn[acmag] = 0
    if $mode = 1
      let tv = -({$voltage_run}.op - {$voltage_run}.on)/({$voltage_run}.op - {$voltage_run}.on - 2)
      let ti = -(vtp#branch - vtn#branch)/(vtp#branch - vtn#branch + 2)
    else
      let tv = -({$voltage_run}.op + {$voltage_run}.on)/({$voltage_run}.op + {$voltage_run}.on - 2)
      let ti = -(vtp#branch + vtn#branch)/(vtp#branch + vtn#branch + 2)
    end
    let loop = (tv*ti - 1)/(tv + ti + 2)
    .include margin.inc
    if $mode = 1
      echo "phase $phase: differential loop at the outputs, margin $&margin deg"
    else
      echo "phase $phase: common-mode loop at the outputs, margin $&margin deg"
    end
    set run = $curplot
    setplot const
    let value = {$run}.margin
    if $mode = 1
      if value < pm_min
        let pm_min = value
      end
    else
      if value < cm_pm_min
        let cm_pm_min = value
      end
    end
  end

  * common-mode feedback loop, driven at its control node
  * the return ratio is the drive current with free outputs over that with held outputs, less one
  alter @rcmc[resistance] = 1e-3
  alter @vcmcs[acmag] = 1
  alter @chp[capacitance] = 1
  alter @chn[capacitance] = 1
  ac dec 20 10 10g
  set held_run = $curplot
  alter @chp[capacitance] = 1e-18
  alter @chn[capacitance] = 1e-18
  ac dec 20 10 10g
  let loop = vcmcs#branch/{$held_run}.vcmcs#branch - 1
  .include margin.inc
  echo "phase $phase: cmfb loop at the control node, margin $&margin deg"
  set run = $curplot
  setplot const
  let value = {$run}.margin
  if value < cm_pm_min
    let cm_pm_min = value
  end
  alter @rcmc[resistance] = 1e10
  alter @vcmcs[acmag] = 0
end
