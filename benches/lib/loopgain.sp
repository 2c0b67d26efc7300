* Loop gain and phase margin by voltage and current injection at a loop break

* A deck that includes this names its loops in the list variable loops and the
* figure each one prints in names. Loop X is broken by Vbreak_X from amp_X
* (the driving side) to fb_X (the loads and feedback), with Ibreak_X into fb_X.
* The two-injection result T = (Tv Ti - 1)/(Tv + Ti + 2) holds for feedback
* through both sides of the break, which the CSA has (Cf and the Krummenacher
* pair both sense csa_out).
.control
set num_threads=1
let index = 0
repeat $#loops
  let index = index + 1
  set loop = $loops[$&index]
  alter vbreak_$loop acmag = 1
end
ac dec 40 1k 10g
set voltage_run = $curplot

let index = 0
repeat $#loops
  let index = index + 1
  set loop = $loops[$&index]
  alter vbreak_$loop acmag = 0
  alter ibreak_$loop acmag = 1
end
ac dec 40 1k 10g

let index = 0
repeat $#loops
  let index = index + 1
  set loop = $loops[$&index]
  set name = $names[$&index]
  * a failed measure keeps the last loop's value, so clear them all first
  unlet tv ti loop_gain loop_db loop_phase crossover crossover_phase margin
  let tv = -{$voltage_run}.v(amp_$loop) / {$voltage_run}.v(fb_$loop)
  let ti = i(vbreak_$loop) / (1 - i(vbreak_$loop))
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain) * 180 / pi
  meas ac crossover when loop_db=0 fall=last
  meas ac crossover_phase find loop_phase at=crossover
  let margin = 180 + crossover_phase
  if margin > 180
    let margin = margin - 360
  end
  if margin < -180
    let margin = margin + 360
  end
  echo "$name = $&margin"
  echo "crossover_$loop = $&crossover"
end
.endc
