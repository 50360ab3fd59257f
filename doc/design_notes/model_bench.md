# Model bench

The `model` bench feeds the real-number model with block figures simulated at the corner of the run, and reports the converter's SNDR and INL over the ten mismatch draws that ladder_dnl uses. It is a command bench (`python3 -m filadder.model_bench`) on the cells m2m_ladder, comparator, refbuf, dac_driver, dac_output, bias and sample_hold, with the ladder extracted for capacitance. signoff runs it once for each corner. Every ngspice run has one thread, the runs follow one another, and nothing is kept from one run of the bench to the next.

## Mismatch draws

signoff gives the ten samples of a row the seeds 1 to 10 together with the kit's mismatch section. The model row has no samples, so its header carries the corner's nominal section and seed 1. The bench sets `MC_MM_SWITCH=1` and `.option seed=N` in that header for draw N, which reproduces sample N of ladder_dnl. Draw 2 picks the bit 9 trim at code 201 and gives 0.744 LSB of ladder DNL at the slow corner, as ladder_dnl's sample 2 does. The comparator offset is searched with the same seed, but the bench's netlist also holds the ladder and refbuf, and its agreement with comparator_offset's sample N was not checked.

## Block figures

Each figure is simulated or computed at the corner of the run. The ladder levels and the comparator offset are taken for every draw, and the noise terms and time constants once without mismatch.

| Model parameter | Source | Kind |
|---|---|---|
| level | ladder_dnl's trim search at typical on the draw, then a DC sweep of all 1024 codes at the corner with those trims held; level(K) = vref (I(K) - I(0)) / (2 I_ref (1 - p)) with I the current into busp less that into busn | simulated, each draw |
| offset | the comparator_offset deck on the draw, four common modes from vcm - 0.29 V to vcm; the threshold at xp - xn is referred to the input by -C_sum/C_S = -2.1 | simulated, each draw |
| noise_sampling | sqrt(2 k T C_sum) / C_S with C_sum = 2.1 pF | computed estimate |
| noise_dac | .noise of the DAC chain, weighted as the summing nodes take it (below) | .noise estimate |
| noise_reference | .noise at s of refbuf in fast mode with the ladder at code 0 as load, 1 Hz to 16 MHz, times 3, because the full scale follows s and a mid-scale input sees (vref/2)/(vref/6) of its noise | .noise estimate |
| noise_comparator | .noise of the comparator_noise circuit divided by the preamplifier's gain, times 2.1 | .noise estimate |
| tau_dac | R_L C_DAC, with R_L = 3 R_ref / (1 - p) = 7.62 kOhm | computed |
| tau_preamp | 1/(2 pi f) at the preamplifier's -3 dB frequency, from an AC run of the comparator_noise circuit | simulated |
| cm_span | 0.29 V | architecture |

The DAC chain's noise comes from two .noise runs of the chain as the top level wires it: bias, refbuf, dac_driver, the extracted m2m_ladder, dac_output with its load resistors, sample_hold tracking and the comparator idle, in fast mode with vref at 1.2 V behind 100 Ω, 10 µA into ibias and vin behind 1 kΩ. The trims are 158, 71, 17 and 8 and the balance code 66, the codes of the ladder without mismatch. The hold run is at code 0 and takes dacp − dacn less C_sum/C_D times xp − xn, which is what a hold freezes on the summing nodes, so the reset switches' filtering is in it. The strobe run is at code 512 and takes dacp − dacn. Each spectrum runs from 1 kHz to 1 GHz.

A decision sees the difference between the strobe's sample, through the preamplifier's pole, and the hold's sample, so for a strobe at a delay T after the hold

noise_dac² = max over T of ∫ (S_strobe(f) / (1 + (2π f tau_preamp)²) + S_hold(f)) (1 − cos 2π f T) df

with T = 1 to 10 clock cycles of 6 MHz. The weight removes what the two samples share below 1/T and counts each once above it. The model draws noise_dac once for each decision, so the correlation between decisions is left out. The term holds the ladder's and the load resistors' noise, which the bench once gave as noise_ladder and noise_load, and it also holds the reset switches' kT/C that noise_sampling counts, which adds under 0.1 % to it.

The model then converts, for every draw, a coherent sine and a slow ramp in fast mode. The sine has 4096 samples, 1021 cycles and an amplitude of -0.5 dBFS around vref/2. SNDR, SFDR and ENOB come from its spectrum without a window, and a record that is not coherent, short or garbled is refused. The ramp runs from 32 LSB below zero to 32 LSB above vref in 64 conversions for each LSB. The transition levels follow from its code density, and INL is taken against the end-point line.

| Figure | Definition |
|---|---|
| sndr_db | SNDR of the worst draw |
| sndr_best_db | SNDR of the best draw |
| sfdr_worst_db, enob_worst | SFDR and ENOB of the worst draw |
| inl_max_lsb | largest \|INL\| of the ramp over the ten draws |
| inl_best_lsb | the smallest of the ten draws' largest \|INL\| |
| ladder_inl_max_lsb | largest \|INL\| of the trimmed ladder levels themselves, without noise |
| noise_*_uv, noise_total_uv, tau_dac_ns, tau_preamp_ns | the shared figures fed to the model |
| dac_noise_hold_output_uv, dac_noise_strobe_output_uv | rms of each DAC noise spectrum, 1 kHz to 1 GHz, unweighted |

## Results

The figures below come from the model bench of the sign-off run of `.ci/run` at commit 20a5b64 in a clean clone, with the ladder extracted and every other cell a schematic, and `signoff sim signoff/filadder.toml model` on the same files gave the same figures. Each corner took about 12 min in that run.

| Figure | tt | slow | fast |
|---|---|---|---|
| sndr_db (worst draw) | 43.44 dB (draw 3) | 43.20 dB (draw 3) | 42.68 dB (draw 3) |
| sndr_best_db | 43.86 dB (draw 8) | 43.47 dB (draw 9) | 42.97 dB (draw 8) |
| sfdr_worst_db | 67.3 dB | 67.3 dB | 66.2 dB |
| enob_worst | 6.92 | 6.88 | 6.80 |
| inl_max_lsb | 2.13 | 2.21 | 2.45 |
| inl_best_lsb | 1.57 | 1.75 | 1.90 |
| ladder_inl_max_lsb | 0.182 | 0.397 | 0.222 |
| noise_sampling_uv | 131.9 | 116.3 | 144.1 |
| noise_dac_uv | 3395 | 3558 | 3822 |
| noise_reference_uv | 134.4 | 123.4 | 144.6 |
| noise_comparator_uv | 194.1 | 174.2 | 214.1 |
| noise_total_uv | 3406 | 3567 | 3833 |
| dac_noise_hold_output_uv | 2814 | 3046 | 3289 |
| dac_noise_strobe_output_uv | 3546 | 3277 | 3850 |
| tau_dac_ns | 3.99 | 3.99 | 3.99 |
| tau_preamp_ns | 7.46 | 6.53 | 7.75 |

No draw meets model_sndr (56 dB) at any corner. The DAC chain's noise, almost all of it from the two bus amplifiers of dac_output, sets the figure (dac_output.md, bus regulator noise). The stretch row model_inl is missed too, because the code-density ramp spreads with the same noise, while the trimmed ladder's own INL stays within 0.4 LSB.

At tt a draw takes about a minute. The DAC chain's two .noise runs take about 10 s each, once.

## Limits of the figures

tau_dac holds only the load resistors and the summing node. The bus loops add a slower tail, and dac_settle measures 135.2 ns at the slow corner to 0.5 LSB of a full-scale step, which is a single-pole time constant of about 17.7 ns against the 4.0 ns given to the model. The model therefore settles faster than the circuit in the MSB window, and sndr_db is optimistic on that count. The same holds for the first conversion after reset, whose error adc_fast shows and the model does not.

The ladder is simulated between ideal buses, as in ladder_dnl, so bus imbalance is left out of the levels. The gain error of R_L against R_ref, the reference buffer's offset and C_D against C_S are also outside the levels. The reference noise is applied at its mid-scale value to every conversion.

The code-density INL carries a statistical spread from the noise. With ideal levels and the tt noise terms, a ramp of 64 conversions for each LSB gave 0.20 LSB in a scratch run, so inl_max_lsb includes about that much on top of the ladder's own INL.

## Ramp that missed the top code

The first ramp ran from 8 LSB below zero to 8 LSB above vref. At tt, draw 3 reached only code 1022, and the bench stopped with an error. The comparator offset alone spreads by 3.7 mV sigma at xp - xn, which is about 7 LSB at the input, and the ladder's gain error adds up to 0.6 %. The ramp now overranges by 32 LSB at each end.

## Agreement with the transistor circuit

The `model_agree` bench (`python3 -m filadder.model_agree`, every leaf cell) runs the adc_fast deck on the cells of the run and converts the same eight inputs with the model, in the same order from one reset. The model takes the block figures of the same corner without mismatch, and the trims that the search finds at typical for the ladder without mismatch (160, 71, 17 and 8 for bits 9 to 6, as in the converter testbench). code_diff_lsb is the largest |model code - transistor code|.

`signoff sim signoff/filadder.toml model_agree --corner tt --out build/signoff/model_agree_tt` at commit a6b2b00, with the same model, took 16.6 min and gave code_diff_lsb = 7 against the limit of 1.

| Input (LSB) | 64.3 | 192.3 | 259.3 | 508.7 | 576.3 | 704.3 | 764.7 | 960.3 |
|---|---|---|---|---|---|---|---|---|
| transistor code | 71 | 191 | 261 | 507 | 574 | 701 | 763 | 959 |
| model code | 64 | 192 | 258 | 507 | 574 | 702 | 762 | 958 |

The first conversion after reset is the one that adc_fast misses (the dc_fast_typ row), and the model, whose DAC settles with 4 ns, does not reproduce it. The 3 LSB at 259.3 LSB, which sits 3.3 LSB above the bit 8 trial level, points the same way, because a DAC that has not settled in the MSB window decides near a trial level wrongly. The bench was run at tt only.

## Planted fault: a narrow comparator pair

The circuit fault that the model must catch is the comparator's NMOS input pair written with W = 2 in place of 20 (tests/faults/narrow_comparator_pair.patch, `fails = "spec:model_sndr"`). In a scratch copy with the patch applied, `signoff sim signoff/filadder.toml model --corner fast` gave 55.10 and 55.14 dB for draws 1 and 2, against 56 dB, and then stopped at draw 3, whose ramp with its fixed margin of 32 LSB did not reach code 1023. The fault's comparator offset is large enough to pass that margin: it was -35.8 to -34.6 mV (about 30 LSB) over the common-mode range in draw 2. The ramp is now centred on the draw's mean comparator offset, so a draw with a large offset is measured instead of stopping the bench. With that change the same fault run at fast (commit 2ebb2c6 with the patch applied) finished all ten draws at 48.19 to 55.20 dB, so model_sndr missed at 48.19 dB (draw 3, with an SFDR of 58.0 dB).

With the DAC chain's noise in the bench, model_sndr misses without the fault as well, so signoff cannot judge this fault until the row passes, and the fault stands in `signoff/pending`.
