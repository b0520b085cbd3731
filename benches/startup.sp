startup: whole channel on supply ramps and en toggles
* ---------------------------------------------------------------------------
* startup.sp: tail currents of every block after ramps and enable
* ---------------------------------------------------------------------------
* The channel runs with its resonator at 120 nA. vdd ramps from 0 in tramp
* with en tied to it, en falls 400 us after the ramp ends and rises again
* 200 us later. Each tail current is read 100 us after the ramp ends and
* after en rises, against its value just before en falls and at the end.

.param tramp = 10u
.param toff  = {tramp + 400u}
.param ton   = {tramp + 600u}

vdd      vdd   0     pwl(0 0 {tramp} {vdd})
ven      enx   0     pwl(0 0 {tramp} {vdd} {toff} {vdd} {toff + 100n} 0 {ton} 0 {ton + 100n} {vdd})
ren      enx   en    1k
vlevel   level 0     120

.include channel.spice

.control
set num_threads=1
let bias_min = 1e9
let off_max = -1e9

* the tails of tia, vga (both), outamp, detector and erramp, and the bias cell's
* ibias mirror and constant-gm cell
set tails = ( xtia.xamp.xmt1.msky130_fd_pr__nfet_01v8 xvga.xmta.msky130_fd_pr__nfet_01v8 xvga.xmtb.msky130_fd_pr__nfet_01v8 xoutamp.xmtail.msky130_fd_pr__nfet_01v8 xdetector.xop.xmta.msky130_fd_pr__pfet_01v8 xdetector.xop.xmtb.msky130_fd_pr__pfet_01v8 xerramp.xmt.xm1.msky130_fd_pr__pfet_01v8 xbias.xmp0.msky130_fd_pr__pfet_01v8_lvt xbias.xmg7.msky130_fd_pr__pfet_01v8_lvt )
foreach ramp 10e-6 1e-3
  alterparam tramp = $ramp
  reset
  * saves are dropped by reset, so they follow it
  foreach tail $tails
    save @m.xdut.{$tail}[id]
  end
  let tr = $ramp
  let tstop = tr + 1000e-6
  tran 1u $&tstop 0 1u uic
  let t_ramp = tr + 100e-6
  let t_set1 = tr + 399e-6
  let t_off  = tr + 500e-6
  let t_en   = tr + 700e-6
  let t_set2 = tr + 999e-6
  foreach tail $tails
    let current = abs(@m.xdut.{$tail}[id])
    let m_ramp = -1e9
    let m_set1 = -1e9
    let m_off  = -1e9
    let m_en   = -1e9
    let m_set2 = -1e9
    meas tran m_ramp find current at=$&t_ramp
    meas tran m_set1 find current at=$&t_set1
    meas tran m_off  find current at=$&t_off
    meas tran m_en   find current at=$&t_en
    meas tran m_set2 find current at=$&t_set2
    if m_ramp < -1e8 or m_set1 < -1e8 or m_off < -1e8 or m_en < -1e8 or m_set2 < -1e8
      echo "measurement failed for $tail"
      let bias_min = -1
    end
    let p_ramp = 100*m_ramp/m_set1
    let p_en   = 100*m_en/m_set2
    let p_off  = 100*m_off/m_set1
    * A tail that never starts settles at zero and would score 100 %, so an
    * on-phase below 20 nA counts as 0 %.
    if m_set1 < 20e-9
      echo "no start in first on-phase for $tail"
      let p_ramp = 0
    end
    if m_set2 < 20e-9
      echo "no start in second on-phase for $tail"
      let p_en = 0
    end
    echo "ramp $ramp $tail set1 $&m_set1 set2 $&m_set2 ramp_pct $&p_ramp en_pct $&p_en off_pct $&p_off"
    if p_ramp < bias_min
      let bias_min = p_ramp
    end
    if p_en < bias_min
      let bias_min = p_en
    end
    if p_off > off_max
      let off_max = p_off
    end
  end
end

echo "bias_min_pct = $&bias_min"
echo "off_max_pct = $&off_max"
.endc
.end
