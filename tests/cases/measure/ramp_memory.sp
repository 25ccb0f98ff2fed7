synthetic ramp memory: three ramps at 24.4 mV/us released from 18.00, 18.03 and 17.99 mV, the last after a 1 mV dip
.param start1=18.00m start2=18.03m start3=17.99m slope=24.4k
vrst rst 0 pwl(0 1.2 0.9995u 1.2 1.0005u 0 17.3835u 0 17.3845u 1.2 19.3857u 1.2 19.3867u 0
+ 35.1995u 0 35.2005u 1.2 37.1995u 1.2 37.2005u 0)
* Each ramp climbs from its start at the release and falls back while rst is
* high. The second release lies off the 4 ns grid, and the third ramp starts
* 1 mV low and joins its line 0.2 us later.
vramp ramp 0 pwl(0 {start1} 1u {start1} 17.384u {start1 + slope*16.384u}
+ 17.484u {start2} 19.3862u {start2} 35.2u {start2 + slope*15.8138u}
+ 35.3u {start3 - 1m} 37.2u {start3 - 1m} 37.4u {start3 + slope*0.2u} 39u {start3 + slope*1.8u})
rramp ramp 0 1meg
rrst rst 0 1meg
.control
set num_threads=1
set numdgt=10
tran 4n 39u 0 4n
.endc
.include benches/measure/ramp_memory.ngspice
.end
