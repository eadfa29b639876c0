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
