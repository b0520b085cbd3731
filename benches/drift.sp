drift: regulated amplitude over temperature
* ---------------------------------------------------------------------------
* drift.sp: channel settled at 120 nA at -40, 27 and 105 C
* ---------------------------------------------------------------------------

* levels in nA
vlevel level 0 pwl(0 120  3m 120)

.include fixture.spice

* KLU solves this channel about a third faster than the default solver
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(level)
foreach celsius -40 27 105
  option temp=$celsius
  tran 0.17u 3m 0 0.17u
  let vout = v(outp) - v(outn)
  let level = v(level)
  if $celsius < 0
    wrdata drift_m40.txt vout level
  else
    wrdata drift_{$celsius}.txt vout level
  end
  destroy all
end
.endc
.end
