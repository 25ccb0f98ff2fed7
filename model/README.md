# Real-number model

rs_model.sv describes the channel's analog part and its count in real numbers. The ramp rises
from the conversion start (rst falling) as

v(t) = v0 + slope t + curvature t^2 + step_v m(t)

where m(t) is the number of loads that have tripped by time t. A load trips when the ramp
passes its level, and a load at or below v0 is high before the start and gives no step. The
comparator trips where v(t) reaches

vhold + vos + shift(vhold) + noise

and the count is latched td(vhold) later, with

shift(v) = shift_0 + shift_1 v + shift_2 v^2 + shift_3 v^3
td(v) = td_0 + td_1 v + td_2 v^2 + td_3 v^3

A latch between the n-th and the (n+1)-th clock edge after the start gives code n. A latch
after edge 1024, a trip after the window (the ramp is reset at edge 1024) and a threshold at or
below v0 (no rising edge) all give overflow, which the model returns as code 1024.

## Parameters

They are read at time zero from the file named by `+params=FILE`, one "name value" pair a
line in SI units. Blank lines and lines that begin with # are skipped. A missing file, an
unknown name or a line that is not a name and one number stops the simulation with an error.

| name | default | unit | meaning |
|---|---|---|---|
| clock_period | 16e-9 | s | count clock period |
| v0 | 8e-3 | V | ramp at the conversion start |
| slope | 24414.0625 | V/s | ramp slope |
| curvature | 0 | V/s^2 | ramp curvature |
| step_v | 10e-6 | V | ramp step at each load's trip |
| loads | 15 | | loads in use, 0 to 15 |
| load_1 ... load_15 | 50e-3 + 25e-3 (i - 1) | V | trip level of load i |
| vos | 0 | V | comparator offset |
| shift_0 ... shift_3 | 0 | V/V^k | trip shift against vhold |
| td_0 ... td_3 | 60e-9, 0, 0, 0 | s/V^k | latch delay against vhold |
| noise_v | 0.1e-3 | V rms | input-referred noise, one draw a conversion |
| noise | 1 | | 0 switches the noise off |
| seed | 1 | | noise seed |

## Functions

| function | returns |
|---|---|
| code_of(vhold) | code 0 to 1023, or 1024 for overflow, with one noise draw |
| latch_time(vhold, noise_draw) | latch time after the start in s, or NO_EDGE (-1) |
| count_of(latch) | code of a latch time |
| noise_draw() | one noise sample in V, 0 with the noise off |
| threshold(vhold, noise_draw) | comparator trip level in V |

## Sweep

rs_sweep.sv steps vhold from 0 V in 1/16 LSB (24.4140625 uV) with the noise off and prints one
"vhold_v code" line a step, with code 1024 for overflow. Steps below the ramp's start read
overflow in the logic and are left out, so the first line is the first step that converts. The
sweep stops at the first overflow after a converted step and closes with "end STEPS", where
STEPS counts the lines before it, so a truncated output is detected. It is built by
`make build/model/rs_sweep.vvp` and run as `vvp -n build/model/rs_sweep.vvp +params=FILE`.

## Characterisation

characterise.py is the command of the sign-off benches model and agree. At each corner it runs
block decks from benches/ with the corner's models and the configured netlists
(`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`), each in a folder of its own, and takes the model's
parameters from their figures. `model` first runs the trim search (trim.sp) and then the ramp deck
at the code it finds, so the model converts at the corner's trimmed slope. `agree` runs the ramp
deck at trim 1000, the code of the channel deck. The delay deck then drives the comparators at the
slope of that ramp fit. A deck parameter is set by replacing its `.param NAME=VALUE` line, and a
deck without exactly one such line stops the run.

| parameter | from |
|---|---|
| v0, slope, curvature | ramp deck: one least-squares quadratic of the ramp over the counting window, with its coefficients of 1, t and t^2 |
| step_v | ramp deck: the step one load gives as the fifteen loads trip together |
| vos | offset deck: trip level less the held level, no mismatch at the corner |
| td_0 ... td_2 | delay deck at the model's slope: delay from the ramp crossing the held node to the output edge, at 50 to 400 mV, less vos over that slope, fitted by a quadratic |
| shift_0 ... shift_2 | delay deck: the held node's pedestal after the hold plus its shift as the ramp passes, fitted by a quadratic |
| noise_v | noise deck: input-referred noise, an estimate from .noise |

`model` then sweeps the model with noise off for four patterns of the fifteen loads (spread at
50, 75 ... 400 mV, and all at 50, 225 and 400 mV). Every pattern must convert each input up to
406 mV, which is 400 mV plus 3 sigma of a comparator offset sigma of 2 mV (the preamp's offset
budget). sweep_top_mv shows how far the sweeps reach, and the row model_range of the channel's
configuration holds it at 406 mV or more. INL and DNL are taken against a best-fit line over codes 128 to 1023
(linearity.py). The figures are the worst over the patterns.

| figure | meaning |
|---|---|
| trim_code | trim code found by the search and used by the ramp deck |
| inl_lsb, dnl_lsb | largest INL and DNL magnitudes |
| missing_codes | codes 128 to 1023 that no input reaches |
| noise_lsb | transition noise, noise_v in LSB |
| model_lsb_uv | LSB of the best-fit line |
| code_400_plus_3sigma | highest code of 406 mV, left out where a sweep overflows below it |
| code_50_minus_3sigma | lowest code of 44 mV (an input below the ramp's start stops the run) |
| sweep_top_mv | highest input converted below the first overflow, lowest over the patterns |

`agree` also runs the channel deck and prints the larger difference between its two codes and the
model's for the same held inputs.

## Deck measurements

The block decks simulate, and the measurements that turn their waveforms into figures are kept
in benches/measure/, one `.control` block a file, included after the deck's own `.control`
block. ngspice runs the blocks in file order. Each script lists the vectors and variables that it
needs, and prints no figure when one of its measures fails. ramp_curv_lsb is the largest
deviation of the ramp from its best straight line, while v0, slope and curvature come from the
quadratic.

| script | deck | figures |
|---|---|---|
| ramp_fit.ngspice | ramp | ramp_v0_mv, ramp_slope_mv_us, ramp_k, ramp_curv_lsb |
| ramp_step.ngspice | ramp | ramp_step_uv |
| delay_levels.ngspice | delay | delay_L_ns, pedestal_uv_L, kick_uv_L, delay_flat_ns |
| q_ramp.ngspice | delay | q_ramp_fc |
| output_edges.ngspice | delay | rise_ns, fall_ns |
| supply_current.ngspice | delay | i_preamp_ua, i_stage2_ua, i_stage2_idle_ua, i_pd_preamp_na, i_pd_stage2_na |
| offset.ngspice | offset | vos_mv |

tests/test_measure.py runs each script on a synthetic signal from tests/cases/measure/ with a
known answer, and on a missing or garbled input, which must leave the figure unprinted.
