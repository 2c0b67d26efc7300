* Silicon PIN detector: 20 pF, leakage diode and charge source

* The diode's saturation current is the leakage (at least 1 fA), the same at
* every temperature (xti=0, eg=0), and it gives the leakage shot noise in
* .noise. The cathode sits on vdet through 1 MOhm with 100 nF to ground.
.subckt olecs_detector anode vdet ileak=5n cdet=20p charge=0 tcharge=1u
Ddet anode cathode ddet_leak
Cdet anode cathode {cdet}
* charge arrives as a 10 ns trapezoid with 2 ns edges
Icharge cathode anode pulse(0 {charge/10n} {tcharge} 2n 2n 8n 1)
Rbias vdet cathode 1meg
Cbias cathode 0 100n
.model ddet_leak d is={max(ileak, 1f)} n=1 xti=0 eg=0 cjo=0 rs=0 bv=100
.ends
