synthetic storage cell: holds after long tracks at 400 and 50 mV, then 20 uV short after the step up and 8 uV over after the step down
.param rise_err=-20u fall_err=8u
.param high=400m low=50m step_high={high + rise_err} step_low={low + fall_err}
* each fall drops the held level by its pedestal, and the input moving 400 ns
* later kicks it, so only a read between the two finds the held level
.param pedestal_high=-300u pedestal_low=-500u kick=200u
vsmp smp 0 pwl(0 1.2 1.5u 1.2 1.5005u 0 3u 0 3.0005u 1.2 4u 1.2 4.0005u 0 5u 0 5.0005u 1.2 6.5u 1.2 6.5005u 0 7.5u 0 7.5005u 1.2 9u 1.2 9.0005u 0)
vhold vhold 0 pwl(0 {high} 1.5u {high} 1.5005u {high + pedestal_high} 1.9u {high + pedestal_high} 2u {high + pedestal_high - kick}
+ 3u {high + pedestal_high - kick} 3.5u {low} 4u {low} 4.0005u {low + pedestal_low} 4.4u {low + pedestal_low} 4.5u {low + pedestal_low + kick}
+ 5u {low + pedestal_low + kick} 5.3u {step_high - 2m} 6.5u {step_high} 6.5005u {step_high + pedestal_high} 6.9u {step_high + pedestal_high} 7u {step_high + pedestal_high + kick}
+ 7.5u {step_high + pedestal_high + kick} 7.8u {step_low + 1m} 9u {step_low} 9.0005u {step_low + pedestal_low} 9.4u {step_low + pedestal_low} 9.5u {step_low + pedestal_low - kick})
rsmp smp 0 1meg
rhold vhold 0 1meg
.control
set num_threads=1
tran 1n 10u 0 10n
let half = 0.6
let lsb = 390.625e-6
set read_after = 100n
.endc
.include benches/measure/hold_track.ngspice
.end
