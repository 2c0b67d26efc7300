* risingedges on a vector that the run does not have, which must fail

Vtrain train 0 pulse(0 1 1u 10n 10n 1u 3u)
Rtrain train 0 1k

.include ../../benches/lib/measures.sp
.control
set num_threads=1
tran 10n 10u
let edges = risingedges(v(hit), 0.5)
print edges
.endc
.end
