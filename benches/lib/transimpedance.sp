* Loop gain of a charge amplifier from its closed-loop transimpedance at the ports

* A deck that includes this names its amplifiers in the list variable amplifiers,
* the figure each one prints in names, and each one's feedback capacitance in farad
* in feedback. Amplifier X takes a test current from Itest_X (ac 0 in the netlist)
* into its input and gives its output on node out_X. With the ideal transimpedance
* -1/(jwCf), H = -V(out) jwCf / I equals T/(1+T), so T = H/(1-H). The Krummenacher
* conductance beside Cf is left out of the ideal, which is small near the crossover.
.control
set num_threads=1
let index = 0
repeat $#amplifiers
  let index = index + 1
  set amplifier = $amplifiers[$&index]
  alter itest_$amplifier acmag = 1
end
ac dec 40 1k 10g

let index = 0
repeat $#amplifiers
  let index = index + 1
  set amplifier = $amplifiers[$&index]
  set name = $names[$&index]
  set capacitance = $feedback[$&index]
  * a failed measure keeps the last amplifier's value, so clear them all first
  unlet closed loop_gain loop_db loop_phase crossover crossover_phase margin
  let closed = -v(out_$amplifier) * j(2 * pi * frequency) * $capacitance
  let loop_gain = closed / (1 - closed)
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
  echo "crossover_$amplifier = $&crossover"
end
.endc
