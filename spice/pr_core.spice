* PufferRail drawn core

.subckt pr_core VIN VAUX VSS VOUT REF FB VBP TM TMB EQ CLKA
+ T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 PG PGR CMP

* amplifier, start-up boost, trim DAC and comparator
xea    VAUX VSS REF FB VBP TM TMB EQ TAIL EA DIO pr_ea
xboost VAUX VSS REF FB VBP TM TAIL pr_boost
xdac   VSS EA DIO T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 pr_dac
xlatch VIN VAUX VSS EA DIO CLKA TM CMP pr_latch

* gate buffer with the replica and its mirror
xbuf    VAUX VSS EA DIO VBP TM TMB PG pr_buf
xrep    RD PGR VOUT VIN pr_rep
xmirror VAUX RD VBP TMB PG TAIL EA pr_mirror

* estimate the wiring between the leaves
* Each leaf is drawn, but the wires that join them are not, so these loads stand in for them.
* EA and DIO run from the amplifier to the DAC, the latch and the buffer.
cwire_ea   EA   VSS 50f
cwire_dio  DIO  VSS 50f
cwire_tail TAIL VSS 30f
cwire_rd   RD   VSS 30f

.ends pr_core
