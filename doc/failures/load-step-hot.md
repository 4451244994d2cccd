# Load step undershoot at 125 C with slow and typical transistors

The undershoot of the 0.5 to 50 mA step with a 1 us edge misses 150 mV at 125 C with slow and typical transistors (row undershoot_hot, every crossing of the supply extremes at 125 C). With the 1.5 mm array it was 174.5 to 175.7 mV at ss with VAUX 3.0 V, 165.4 to 165.9 mV at ss with VAUX 3.6 V and 155.0 to 160.7 mV at tt with VAUX 3.0 V. The project's corners never ran slow or typical transistors hot, so no bench had seen it. The row stays on signoff/pending.

## Cause

In the design the least value of VOUT comes about 170 ns into the edge, when the load has reached about 9 mA and the amplifier has barely moved. With the 1.5 mm array VOUT was already within 8 mV of its least value 200 ns into the edge. At 0.5 mA the array sits in weak to moderate inversion, so its current follows the load only as VGS grows by about n kT/q for each factor of e, and the 2 nF carries the rest meanwhile. In that time only the replica path lifts PG: the replica current grows with VGS, and the buffer share turns it into follower current. The gain of that path is exactly the gain of the local loop through the replica, which row adaptive_loop holds at -6 dB or less. EA cannot help, because at 0.5 mA its tail is about 0.5 uA, which moves the 4.4 pF of Cc by 10 mV in 100 ns. Both the inversion slope and the extra VGS of the hot array grow with temperature, so the same bench at ss and -40 C with VIN 1.98 V and VAUX 3.0 V gives 93.5 mV against 175.7 mV at 125 C. The rest of the edge is set by the PG swing and by EA's slew on the tail clamp. Those can be mended, and the design now mends them, but the first 200 ns stay.

## Attempts

Each figure is the undershoot at ss, 125 C, VIN 1.98 V and VAUX 3.0 V, the worst crossing, beside the local loop at slow (row adaptive_loop).

| attempt | change | undershoot | local loop |
|---|---|---|---|
| before | 1.5 mm array, 1.5 um replica, seven share units, clamp 32/4 | 175.7 mV | -6.76 dB |
| 1a | tail clamp 64/4 | 168.0 mV | -6.76 dB |
| 1b | tail clamp 128/4 | 170.6 mV | -6.76 dB |
| 2a | array 2 mm, replica 2 um | 155.1 mV | -5.40 dB |
| 2b | array 2.5 mm, replica 2.5 um | 152.9 mV | -4.76 dB |
| 2c | array 3 mm, replica 3 um | 153.7 mV | -4.08 dB |
| 3a | array 2 mm with six, five and four share units | 161.1, 169.3, 180.4 mV | -6.08, -6.69, -7.51 dB |
| 3b | array 2 mm, clamp 64/4, fixed pull-up 30 uA (24 units) | 167.2 mV | -6.19 dB |
| 3c | 1.5 mm, clamp 64/4, 20 kohm and 1 pF low-pass in the buffer share | 216.2 mV | -9.82 dB |
| 3d | 1.5 mm, start-up boost eight times stronger | 175.7 mV | -6.76 dB |
| 3e | 1.5 mm, mirror units 5/0.5 in place of 10/1 | 175.3 mV | -6.50 dB |
| 3f | 2 mm, follower 600/1 and 800/1, clamp 64/4 | 155.8, 154.8 mV | -5.98, -5.51 dB |
| 3g | 2 mm, clamp 64/4, 2 pF more on PG | 163.0 mV | -5.97 dB |
| design | 1.75 mm, 1.7 um replica, clamp 64/4 | 162.1 mV | -6.29 dB |

A larger tail clamp speeds only the second half of the edge (1a, 1b). A wider array lowers the PG swing, but below 160 mV it needs a local loop above -6 dB (2a to 2c). Every way of making the replica path act harder or sooner in the first 200 ns raises the local loop by the same measure (3a, 3b, 3e, 3f), and every way of slowing it costs more undershoot than it saves in the loop (3c, 3g). The start-up boost is too slow to act within 200 ns (3d). A path that lifts EA from the rate of fall of VOUT would act in that time. That is the fast wake path for steps from no load (pr_wake), which is listed on signoff/pending and is not part of this change.

## Outcome

The design takes the 1.75 mm array, the 1.7 um replica and the 64/4 clamp for the rejection at VIN 1.62 V (doc/failures/rejection-hot-low-vin.md). With it the undershoot at 125 C is:

| transistors | VIN 1.62 V, VAUX 3.0 V | 1.98 V, 3.0 V | 1.62 V, 3.6 V | 1.98 V, 3.6 V |
|---|---|---|---|---|
| ss | 152.2 mV | 162.1 mV | 142.1 mV | 151.4 mV |
| tt | 144.0 mV | 154.4 mV | 133.4 mV | 143.3 mV |
| ff | 136.4 mV | 147.3 mV | 125.6 mV | 135.8 mV |

Four of the twelve cases still miss 150 mV, the worst by 12.1 mV. The row undershoot_hot stays on signoff/pending with that figure.

## Runs

The design's figures come from `signoff sim signoff/pufferrail.toml loadstep adaptive --corner tt,slow,fast` with the six core leaves extracted. The figures before and the attempts come from copies of the same decks with the array, replica, mirror, buffer or boost edited in their netlists, the other leaves extracted, run in plain ngspice. The -40 C figure comes from `signoff sim signoff/pufferrail.toml loadstep --corner slow --at temp=-40 --at vdd=1.98 --at vaux=3.0` on the revision before the change. The timing of the least value comes from the same decks with EA, PG, the replica current and the pass current saved.
