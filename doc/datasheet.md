# PufferRail datasheet

PufferRail is a SKY130 NMOS-follower linear regulator for a 1.2 V core domain. It delivers 0 to 50 mA from VIN (1.62 to 1.98 V) into 2 nF of on-die decoupling, with its control circuits on VAUX (3.0 to 3.6 V). A power-up search trims the amplifier offset, and load-tracking adaptive bias keeps the loop stable from no load to full load.

## Ports

| port | direction | description |
|---|---|---|
| VIN | supply | pass-array drain, 1.62 to 1.98 V |
| VAUX | supply | amplifier, buffer, bias and trim, 3.0 to 3.6 V |
| VSS | supply | ground |
| VOUT | output | 1.2 V, 0 to 50 mA |
| REF | input | 0.6 V reference |
| CLK | input | trim clock, 100 kHz, VIN levels |
| EN | input | starts the search when power is good |
| READY | output | high once the search has ended and the loop is closed |

## Results

The regulator rows at every corner are in the README, from the sign-off run of the previous revision (the circuits are unchanged). The model rows below come from `signoff sim signoff/pufferrail.toml model --corner slow,fast --samples 5` and `--corner tt --samples 2` on this revision, with the six core leaves from their extracted layouts.

| figure | tt | slow | fast |
|---|---|---|---|
| worst model - transistors on DC error, codes 0, 16, 31 and found, 0-50 mA (limit 3 mV) | 0.12-0.38 mV | 0.09-0.47 mV | 0.08-0.19 mV |
| the same, trimmed at one end of the range and run at the other | 0.04-0.16 mV | 0.04-0.27 mV | 0.05-0.52 mV |
| model: worst trimmed error of 2000 drawn parts | 0.54 % | 0.46 % | 0.64 % |
| model: share of drawn parts inside 2 % | 100 % | 100 % | 100 % |
| output noise 100 Hz-10 MHz at 0 / 10 / 50 mA (estimate from .noise) | 71 / 111 / 85 uV | 55 / 94 / 61 uV | 93 / 129 / 105 uV |

The noise is an estimate: ngspice has no periodic noise analysis, and the clocked latch is idle in normal mode. The amplifier dominates at 0 and 50 mA and the replica's flicker noise at 10 mA.

The trim logic's testbench (logic.failures = 0), its Icarus reset test (logic.unknown_after_reset = 0) and the routed block (flow.worst_slack_ns = 0.107, flow.violations = 0, timed at ss -40 C 1.60 V and ff -40 C 1.95 V, because the kit's Liberty stops at 100 C) come from `signoff sim` of benches logic and flow on this revision.

## Curves

![Input rejection, tt](plots/psrr.png)
![Trimmed accuracy, model](plots/accuracy.png)
![Output noise](plots/noise.png)
![Power-up at typical](plots/powerup_tt.png)
![Phase margin over load](plots/phase_margin.png)
![Load step](plots/loadstep.png)
![Drawn core](plots/core_layout.png)
