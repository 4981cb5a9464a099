# Channel model

The model is the channel reduced to its two rings and their counters. Each ring has a frequency f(I) that is a polynomial in the cell current, fitted at the corner of the run. The model integrates both ring phases over time, takes each counter's value as the floor of its phase at every FS edge (16 bits, wrapping), and differences the count changes as conv does, so a code is the P count change less the N count change over one FS period.

Its parameters come from the model bench (`python3 -m model.bench`, a command bench of signoff) at the run's corner:

| Run | Circuit | Conditions | Gives |
|---|---|---|---|
| sweep | the analog chain with the extracted core and the Randles cell, settled operating point as in the transfer testbench | 9 cell currents from -1.2 to +1.2 uA through 10 Mohm, 1 ns step cap, 5 to 11 us a point | f_P(I) and f_N(I) |
| offset | the same, mismatch on, seeds 1 to 3 | no injected current, 5 us | input offset of each sample |
| noise | the same at +1.0 uA | .op, .ac at IP, IN and the cell, .noise at IP and IN | estimated frequency noise of each ring |
| agree | the same, 0.5 ns step cap as in the transfer testbench | +1.0 and -1.0 uA, 8.5 us | f_P - f_N against the model's at the measured currents |

The sweep runs on the whole analog top rather than on steer and cco with bias and op2 alone. With WE loaded by its wire capacitance alone, the WE loop oscillated near 4.5 MHz at ss, growing fivefold a microsecond until the WE current swung by 15 nA peak to peak, so the cell and op1 must be there as WE's load.

Frequencies are counted from 3 us, once the ring filters have nearly settled from the rings' DC balance point, over at least 5 periods. Each ring is fitted at the lowest polynomial order whose residuals lie within 0.05% of the ring's frequency range, which is the error left by that settling. Orders 3 and 4 result at the corners.

## Noise

ngspice has no periodic noise analysis, so the noise of the model is an estimate. The output noise of the front end at each ring input is divided by the impedance at that node (from an .ac with a current injected there) to give a ring current noise, and by the share k of the cell current that reaches the node to refer it to the cell. Each ring's slope df/dI at +1.0 uA then gives a frequency noise density. Its mean over 0.25 to 500 Hz stands in as white noise, drawn from numpy's default_rng with a fixed seed, and the two rings are taken as uncorrelated. The rings' own phase noise is not in the estimate.

The bench logs the largest contributors and checks that the poly resistors make noise. The kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise, which ngspice reports as nan. These devices (the level shifters' output NMOS that hold PD3 and EN3B low) carry no current and are left out of the sum, and the bench lists them in its log.

## Figures

| Figure | Stimulus | Result |
|---|---|---|
| sndr_db | +-1.0 uA, 10 Hz sine, FS = 1 kHz, 4000 samples holding exactly 40 cycles, rectangular window | tone bin over every other bin except DC |
| peak_err_mv | 100 mV/s triangle scan from -0.7 to +0.8 V and back, 0.226 uA thin-layer oxidation peak at +0.1 V (two electrons, 37 C) with its mirrored reduction peak, over the Randles background | oxidation peak located after background subtraction, against +0.1 V |
| agree_pct | the agree run | worse of the two points, in % of the transistor value |

Codes are turned back into current by a two-point calibration line through the model's own codes at -1.2 and +1.2 uA, and the background is a second scan without the peak with its own noise. The peak finder refines the largest sample by a parabola and fails when the peak does not fall to half its height on both sides within the record.

The bench also prints offset_na (the nominal offset, already inside the fits), offset_sigma_na (over the three seeds), noise_estimate_na (the cell-referred noise over the band, an estimate) and cpu_s (all its ngspice runs). Its run folder holds model.json (fits, offsets, noise, agreement and figures), spectrum.csv, cv.csv and model.log.

## Long records

`make model-records` runs the bench at tt and then `python3 -m model.records` on its model.json: the end-point INL of the mean code at 1,000 currents, a 64,000-sample spectrum of the same sine with its second and third harmonics, and one whole CV scan with and without the peak. MODEL_CONFIG selects the configuration that holds the bench.
