# Design failures

Each entry is a failure met while bringing up the first circuit, with its cause and the fix. Figures come from schematic runs of the slice bench at tt unless stated.

## Read bitline drained before SE
The first slice run read nothing right. The cell's read stack (0.42/0.15 um pair on a 0.84 um foot) sank 133 uA at tt, so the low read bitline reached 0 V about 0.6 ns after RD rose, while SE came 0.6 ns after RD. The AND saw one input already low and never turned the tail on.
Fix: the read pair is 0.42/1.0 um (50 uA at tt, 30 uA at fs, 60 uA at ff, probed at 1.8, 1.62 and 1.98 V), and the delay line fires after two stages instead of four.

## PMOS coupling stopped the reference amplifier short of ground
DB and RBL were joined by one always-on PMOS, which cannot carry a node below its threshold (about 0.75 V was seen on DB). The reference amplifier would then have drained its bitline only to that level, which understates its energy.
Fix: each side is joined by an always-on transmission gate (PMOS gate at VSS, NMOS gate at VDD).

## Output latch never set
With a standard-Vt PMOS of 1.5/0.25 um against a 0.42/0.5 um NMOS, the skewed input inverters of dout_latch switched near 0.82 V at tt and 0.63 V at sf, below where the low side stops, so Q never moved. The kit's pfet_01v8 has a threshold near 1 V, far higher than we had assumed.
Fix: each input is a detector with an lvt PMOS (3.0/0.35 um) against a long NMOS, gated by EN through an hvt header so that the lvt device leaks nothing in standby, and the latch is a NOR set-reset pair.

## Model bin missing for a short lvt PMOS
A pfet_01v8_lvt of L = 0.15 um stopped ngspice with "could not find a valid modelname". The kit bins this device from L = 0.35 um only.
Fix: the lvt devices of and3 and dout_latch are 0.35 um long.

## Slow tail turn-on
With a long (0.5 um) NMOS stack in the NAND3, the tail rose 0.3 ns after SE, and the low side was already near the AND's threshold.
Fix: the stack is 0.84/0.15 um on a 1.5 um SE foot, and the threshold is held up by lvt PMOS of 4.0/0.35 um on DB and DB#. The tail now rises about 0.15 ns after SE.

## RD ended half a nanosecond after SE
RDEN was cleared by the buffered SE through hvt NAND pull-ups, so RD fell 0.5 ns after SE and the cell kept draining the low bitline.
Fix: the SE latch is set from SE_IN, and the NAND pull-ups on the RD path are standard-Vt (their output is high in standby, so they never leak). RD now falls about 0.17 ns after SE at tt.

## Slice run did not finish
The first slice run stopped at signoff's 10-minute limit. With a 10 ps step and no tmax, ngspice capped its step at 10 ps over the 2 us that CLK is held high.
Fix: the bench asks for a 50 ps step with a 0.5 ns maximum. A run now takes about 45 s at tt.

## Integer arithmetic in the waveform measures
The first run of the project's tests found crossing times and interpolated values of 0 and 1 where 0.5 and 1.5 were due. Tcl divided integers when a test gave whole-number samples.
Fix: the interpolations divide by a double.

## A stretch row listed as pending failed the sign-off
The missed standby stretch (1.29 uA at ff against 0.5 uA) was first listed in signoff/pending under its spec row. A stretch row gates nothing, so nothing failed under that pending row, and signoff failed the run and asked for the row to be removed.
Fix: the miss stays on the pending list under a key of its own, standby_leakage, and signoff prints the stretch row as missed in every run.

## Standby held up by PMOS that were off
At ff, 1.98 V and 85 C the macro drew 1.29 uA with the clock stopped. Three standard PMOS were off in standby with their drains low: clock_gen's 8 um PCH_B driver, each and3's 1 um tail-driver pull-up and the delay line's output PMOS. The kit bins pfet_01v8 by width, so these leak tens to hundreds of nA where a 0.42 um device leaks 3.7 nA.
Fix: all three are pfet_01v8_hvt, widened for the edge they carry (PCH_B driver 10 um, tail driver 2 um, delay line output 1 um). Standby at ff fell to 0.061 uA (macro_corner at ff on the schematic), of which the array on VDDA draws 0.002 uA. The tail driver adds about 10 ps to the AND's delay in a single-gate run at ss.

## Input hold of 0.36 ns
The input latches closed on PCH_B, which carries 16 columns and rises 0.45 ns after CLK at ss, so A, D and WE had to be held 0.36 ns.
Fix: the latches close on LG, a copy of PCH_B taken one stage after clock_gen's NOR through a 20 um hvt inverter that drives the 22 latches alone, and each latch's gate inverter is 0.84 um so that the input stage shuts soon after G rises. LG rises 0.12 ns after CLK at tt and 0.20 ns at ss. A first sizing (10 um inverter, 3 um NOR pull-down, 0.42 um latch inverter) left hold at 0.109 ns at ss; a second (14 um, 4 um, 0.84 um) left 0.097 ns at sf, too close to the 0.1 ns bound.

## Offset bench drove the read lines while the amplifier sensed
The first offset bench held RBL and RBLB through 3 kohm kit resistors from their sources for the whole read. The sources fought the latch as it drained its low side, which cut its gain, and the turnover point (-16 mV at fs without mismatch) moved with the orientation of a single off equalizer.
Fix: the lines are set through kit PMOS switches that let go 0.5 ns before SE, so the amplifier senses floating lines as in a read, and the offset is taken as the split at the ports when SE rises.

## Both output detectors fired on a small split
With floating lines and no mismatch, the whole read path turned over at a split of +43 mV at fs instead of near zero. Near balance the latch's two sides sag together below the 1.2 V detector threshold before it has regenerated, so both SET and RESET of dout_latch fired and the NOR latch took the forbidden state, which its own uneven load then decided. Swapping DB and DB# at the output latch swapped the sign; swapping them at the AND did not.
Fix: the two detectors are interlocked, so the first to fire cuts the other's pull-up and holds it low, and they reach a NAND set-reset latch through inverters that keep the latch's edges off the race. The turnover at fs without mismatch is now -1.5 mV; over 10 samples its mean is -1.3 mV and its sigma 9.4 mV. The interlock alone left -5.9 mV, since the latch's edges coupled back onto SET and RESET.
