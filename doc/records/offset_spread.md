# Offset spread before and after trim (model)

1000 Monte-Carlo samples of the threshold shifts of every stage-1 and trim-DAC device at tt (1.2 V, 27 C), each drawn with sigma A_VT / sqrt(fingers w l) from the kit's mismatch constants, numpy's default generator with seed 20240501. Each sample is trimmed by the production tester's search with the model as its plant. Stage 2, the CMFB, the bias and the feedback network draw no mismatch here, nor do the kit's mobility, width and length terms. A DAC half's shift moves the code-0 offset and its own bit's step, as in the trim transfer record.

Made by model/records.py (`make records`), seed 20240501, from these parameter files of the model bench (CI run of b3b74b7, make box and make spread100 of 2026-12-25). Every figure on this page is a **model** figure.

| corner | process, supply, temperature | netlist | file | sha256 |
|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C | extracted core | build/signoff/abat/spec/model/tt/model_parameters.json | 51382a5f5a84 |

## Figures

| figure | value |
|---|---|
| samples | 1000 |
| pre-trim mean (uV) | -16.9 |
| pre-trim sigma (uV), samples | 1688.7 |
| pre-trim sigma (uV), from the sensitivities | 1700.1 |
| pre-trim largest magnitude (uV) | 6722.0 |
| post-trim largest (uV) | 188.6 |
| post-trim 99th percentile (uV) | 176.4 |
| post-trim sigma of the signed residual (uV) | 103.2 |
| samples above 500 uV after trim | 0 |

## Devices by their share of the pre-trim sigma

| device | block | S_i (V/V) | sigma_vth (mV) | S_i sigma (uV) |
|---|---|---|---|---|
| xs1.xm1a | stage1 | -1.9940 | 0.5139 | 1024.7 |
| xs1.xm1b | stage1 | +1.9940 | 0.5139 | 1024.7 |
| xs1.xmnb | stage1 | +1.0667 | 0.5212 | 555.9 |
| xs1.xmna | stage1 | -1.0667 | 0.5212 | 555.9 |
| xs1.xmpsa | stage1 | +0.8472 | 0.2940 | 249.1 |
| xs1.xmpsb | stage1 | -0.8472 | 0.2940 | 249.1 |
| xs1.xmpfa | stage1 | +0.9782 | 0.1420 | 138.9 |
| xs1.xmpfb | stage1 | -0.9782 | 0.1420 | 138.9 |
| xs1.xmnca | stage1 | -0.0311 | 1.5922 | 49.6 |
| xs1.xmncb | stage1 | +0.0311 | 1.5922 | 49.6 |
| xs1.xmcb | stage1 | -0.0991 | 0.4158 | 41.2 |
| xs1.xmca | stage1 | +0.0991 | 0.4158 | 41.2 |
| xdac.xs5b | trimdac | +0.0640 | 0.3083 | 19.7 |
| xdac.xs5a | trimdac | -0.0640 | 0.3083 | 19.7 |
| xdac.xs4a | trimdac | -0.0320 | 0.4360 | 13.9 |
| xdac.xs4b | trimdac | +0.0320 | 0.4360 | 13.9 |
| xdac.xs3a | trimdac | -0.0160 | 0.6166 | 9.9 |
| xdac.xs3b | trimdac | +0.0160 | 0.6166 | 9.9 |
| xdac.xs2a | trimdac | -0.0080 | 0.8721 | 7.0 |
| xdac.xs2b | trimdac | +0.0080 | 0.8721 | 7.0 |
| xdac.xs1_01 | trimdac | +0.0040 | 1.2333 | 4.9 |
| xdac.xs1_00 | trimdac | -0.0040 | 1.2333 | 4.9 |
| xdac.xc5a | trimdac | -0.0009 | 0.5629 | 0.5 |
| xdac.xc5b | trimdac | +0.0009 | 0.5629 | 0.5 |
| xdac.xc4b | trimdac | +0.0004 | 0.7961 | 0.3 |
| xdac.xc4a | trimdac | -0.0004 | 0.7961 | 0.3 |
| xdac.xc3a | trimdac | -0.0002 | 1.1258 | 0.2 |
| xdac.xc3b | trimdac | +0.0002 | 1.1258 | 0.2 |
| xdac.xc2a | trimdac | -0.0001 | 1.5922 | 0.2 |
| xdac.xc2b | trimdac | +0.0001 | 1.5922 | 0.2 |
| xdac.xc1a | trimdac | -0.0001 | 2.2517 | 0.1 |
| xdac.xc1b | trimdac | +0.0001 | 2.2517 | 0.1 |
| xs1.xmt | stage1 | -0.0000 | 0.3753 | 0.0 |
| xdac.xc0 | trimdac | -0.0000 | 2.2517 | 0.0 |
| xdac.xs0_00 | trimdac | +0.0000 | 1.2333 | 0.0 |

## Samples that fail

None: every sample is within 500 uV after trim.

## Against the transistors

The trim bench (tester/abat_trim.py, the production search on the transistors) on 100 mismatch samples at tt, from build/signoff/spread100/spec/trim (CI run of b3b74b7, make box and make spread100 of 2026-12-25; `make spread100`: signoff's draw of the kit's mismatch models, every device of the buffer, with the seed named in the Makefile). These samples are not the model's draws: the comparison is of the two distributions, not sample by sample.

| figure | transistors (100 samples) | model (1000 samples) | model / transistors |
|---|---|---|---|
| pre-trim sigma (uV) | 1736.3 (95% interval 1524.5 to 2017.0) | 1688.7 | 0.973 |
| pre-trim mean (uV) | +9.1 | -16.9 |  |
| post-trim mean (uV) | 87.9 | 89.4 | 1.017 |
| post-trim largest (uV) | 179.7 | 188.6 |  |
| post-trim above 500 uV | 0 | 0 |  |
| drift of the trimmed offset, largest (uV) | 370.2 | in the drift record |  |

The model's pre-trim sigma is inside the transistors' 95% interval. The model draws threshold mismatch of stage 1 and the trim DAC only (see the opening paragraph); the transistors' samples draw every term of the kit's mismatch models in every block.
