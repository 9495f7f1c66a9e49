# Duty seeds from a settled state

The duty deck runs each of its 30 seeds for 30 ns from its own operating point and reads the duty cycle over 14 to 30 ns. A shorter chain was tried at tt and was not kept, because the seeds do not start near their own settled state. The bench is unchanged.

## What was run

The 60 ns settling run kept all 31 charged nodes of the deck at its last point: the band lines, ring_out, clk_full, clk_out, count_clk and every internal node of the ring, both restorers and the buffer, the 15 bank plates included. Each run of the duty deck held these nodes for its operating point and ran 17 ns with the 3 ps step, read over 1 to 17 ns, which is the same 60 cycles as before. Each restorer's bias node started at its settled value moved by the run's own trip point shift, taken from an operating point of the run with its offsets. The present deck starts each seed's bias from its trip point in the same way.

At tt the duty deck then took about 185 s of CPU, and the bench 294 s (4 min 53 s of wall time, lock point included). The nominal run read 51.115 % against 51.113 % at the end of the settling run. The seeds did not hold still. Seed 2 rose from 51.00 to 51.39 % between the first and the last 8 cycles, and the bench stopped on its halves check (51.159 % then 51.368 %). Over all 30 seeds the chain read 50.480 to 51.589 %, against 50.214 to 51.704 % in the CI run of ae4f2c6, and differed by up to 0.267 % (seed 10).

## Cause

The restorer's self-bias settles where the mean of its slicing inverter's output equals its input, not at the inverter's DC trip point. Fitted with one exponential of 11.5 ns, the settled bias of the 24 seeds whose trip point moved by more than 1 mV moved by 0.47 times that shift (0.28 to 0.61). The mismatch between the slicer's two devices moves the settled bias on its own, so seed 11, whose trip point moved by only 0.9 mV, still drifted by 0.12 %. A start computed from operating points alone can therefore not place each seed's bias, and the error decays with the same 12 ns time constant from any such start.

A second conductance across each restorer's feedback resistor, 19 times its own and decaying with 1.5 ns, was tried at tt to settle the bias quickly. Its ripple pulled the nominal run's bias 12 mV below its settled value, which then recovered with the same time constant (50.20 % in the first 8 cycles, 50.94 % in the last).

## The present window is not settled

Six runs of the present deck were extended to 110 ns at tt from the present start. Their 14 to 30 ns window reproduces the bench's figures, and the later windows show how far those figures are from settled. The chain column is the 17 ns run above, which follows 60 ns of the nominal run.

| Run | Present deck, 14 to 30 ns | 61 to 77 ns | 93 to 109 ns | Chain, 1 to 17 ns | CI run |
|---|---|---|---|---|---|
| nominal | 51.072 % | 51.117 % | 51.116 % | 51.115 % | 51.078 % |
| seed 2 | 51.434 % | 51.567 % | 51.566 % | 51.265 % | 51.434 % |
| seed 6 | 51.706 % | 51.815 % | 51.818 % | 51.589 % | 51.704 % |
| seed 10 | 50.216 % | 50.157 % | 50.156 % | 50.480 % | 50.214 % |
| seed 11 | 50.923 % | 50.945 % | 50.945 % | 51.007 % | 50.921 % |
| seed 26 | 51.563 % | 51.659 % | 51.658 % | 51.408 % | 51.600 % |

The present figures read up to 0.13 % short of the settled ones (seed 2), and the settled extremes of these seeds are 50.156 and 51.818 %, against 45 to 55 %. A start that settles each seed faster will move the figures toward the last column but one, so it can't agree with the present bench within 0.01 %. It has to be checked against long runs instead. Seed 26 read 51.563 % in the extended deck against 51.600 % in CI, and its two 8 ns halves at 93 to 109 ns still differ by 0.034 %, so this seed moves by several hundredths of a % with small changes of its run.

The runs are `signoff sim signoff/maistep.toml duty --corner tt -j 1` with the chained deck, and the extended runs of the present deck in ngspice alone from the same corner files, on the schematic in the working tree of 2026-12-21. The CI figures are those of the clean-clone CI run of commit ae4f2c6.

The seeds now start from the settling run's last point with their own restorer bias kicked to its settled level (the note "Duty seeds started settled and their bias kicked to its own level").
