* Control-language measures shared by the benches

* risingedges(level, threshold) counts the upward crossings of threshold in
* the vector level, from its own samples. Mask a window by multiplying level
* with a 0/1 vector of time, and only where level is low at the mask's edge.
* lastrise(level, threshold, t) is the time t of the first sample above threshold
* after the last upward crossing, and 0 where there is none.
.control
set num_threads=1
define risingedges(level, threshold) mean(((level[1,length(level)-1] gt threshold) - (level[0,length(level)-2] gt threshold)) gt 0) * (length(level)-1)
define lastrise(level, threshold, t) vecmax(((level[1,length(level)-1] gt threshold) - (level[0,length(level)-2] gt threshold) gt 0) * t[1,length(t)-1])
.endc
