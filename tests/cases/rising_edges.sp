* Pulse trains with known edge counts, for risingedges

* three 1 us pulses from 1 us, every 3 us
Vtrain train 0 pulse(0 1 1u 10n 10n 1u 3u)
Rtrain train 0 1k
* high from the start, falling once at 2 us: no rising edge
Vhigh high 0 pwl(0 1 2u 1 2.01u 0)
Rhigh high 0 1k

.include ../../benches/lib/measures.sp
.control
set num_threads=1
tran 10n 10u
let train_edges = risingedges(v(train), 0.5)
let late_edges = risingedges(v(train) * (time gt 5u), 0.5)
let high_edges = risingedges(v(high), 0.5)
let unreached_edges = risingedges(v(train), 1.5)
let train_last = lastrise(v(train), 0.5, time)
let early_last = lastrise(v(train) * (time lt 5u), 0.5, time)
let high_last = lastrise(v(high), 0.5, time)
print train_edges late_edges high_edges unreached_edges train_last early_last high_last
.endc
.end
