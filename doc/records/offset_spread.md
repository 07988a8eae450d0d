# Offset spread before and after trim (model)

1000 Monte-Carlo samples of the threshold shifts of every stage-1 and trim-DAC device at tt (1.2 V, 27 C), each drawn with sigma A_VT / sqrt(fingers w l) from the kit's mismatch constants, numpy's default generator with seed 20240501. Each sample is trimmed by the production tester's search with the model as its plant. Stage 2, the CMFB, the bias and the feedback network draw no mismatch here, nor do the kit's mobility, width and length terms, and a DAC unit's mismatch moves only the code-0 offset, not the steps.

Made by model/records.py (`make records`), seed 20240501, from these parameter files of the model bench (runs of 246536e on 2026-12-24: signoff run --release (five corners), make box, make spread100). Every figure on this page is a **model** figure.

| corner | process, supply, temperature | netlist | file | sha256 |
|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C | extracted core | build/signoff/abat/spec/model/tt/model_parameters.json | 15827f815fc7 |

## Figures

| figure | value |
|---|---|
| samples | 1000 |
| pre-trim mean (uV) | -16.9 |
| pre-trim sigma (uV), samples | 1688.4 |
| pre-trim sigma (uV), from the sensitivities | 1699.8 |
| pre-trim largest magnitude (uV) | 6719.6 |
| post-trim largest (uV) | 158.7 |
| post-trim 99th percentile (uV) | 156.4 |
| post-trim sigma of the signed residual (uV) | 94.0 |
| samples above 500 uV after trim | 0 |

## Devices by their share of the pre-trim sigma

| device | block | S_i (V/V) | sigma_vth (mV) | S_i sigma (uV) |
|---|---|---|---|---|
| xs1.xm1a | stage1 | -1.9940 | 0.5139 | 1024.7 |
| xs1.xm1b | stage1 | +1.9940 | 0.5139 | 1024.7 |
| xs1.xmnb | stage1 | +1.0670 | 0.5212 | 556.1 |
| xs1.xmna | stage1 | -1.0670 | 0.5212 | 556.1 |
| xs1.xmpsa | stage1 | +0.8423 | 0.2940 | 247.6 |
| xs1.xmpsb | stage1 | -0.8423 | 0.2940 | 247.6 |
| xs1.xmpfa | stage1 | +0.9785 | 0.1420 | 139.0 |
| xs1.xmpfb | stage1 | -0.9785 | 0.1420 | 139.0 |
| xs1.xmnca | stage1 | -0.0311 | 1.5922 | 49.5 |
| xs1.xmncb | stage1 | +0.0311 | 1.5922 | 49.5 |
| xs1.xmcb | stage1 | -0.0987 | 0.4158 | 41.0 |
| xs1.xmca | stage1 | +0.0987 | 0.4158 | 41.0 |
| xdac.xs5b | trimdac | +0.0602 | 0.3083 | 18.6 |
| xdac.xs5a | trimdac | -0.0602 | 0.3083 | 18.6 |
| xdac.xs4a | trimdac | -0.0301 | 0.4360 | 13.1 |
| xdac.xs4b | trimdac | +0.0301 | 0.4360 | 13.1 |
| xdac.xs3b | trimdac | +0.0150 | 0.6166 | 9.3 |
| xdac.xs3a | trimdac | -0.0150 | 0.6166 | 9.3 |
| xdac.xs2b | trimdac | +0.0075 | 0.8721 | 6.6 |
| xdac.xs2a | trimdac | -0.0075 | 0.8721 | 6.6 |
| xdac.xs1_00 | trimdac | -0.0038 | 1.2333 | 4.6 |
| xdac.xs1_01 | trimdac | +0.0038 | 1.2333 | 4.6 |
| xdac.xc5a | trimdac | -0.0008 | 0.5629 | 0.5 |
| xdac.xc5b | trimdac | +0.0008 | 0.5629 | 0.5 |
| xdac.xc4a | trimdac | -0.0004 | 0.7961 | 0.3 |
| xdac.xc4b | trimdac | +0.0004 | 0.7961 | 0.3 |
| xdac.xc3b | trimdac | +0.0002 | 1.1258 | 0.2 |
| xdac.xc3a | trimdac | -0.0002 | 1.1258 | 0.2 |
| xdac.xc2a | trimdac | -0.0001 | 1.5922 | 0.2 |
| xdac.xc2b | trimdac | +0.0001 | 1.5922 | 0.2 |
| xdac.xc1b | trimdac | +0.0001 | 2.2517 | 0.1 |
| xdac.xc1a | trimdac | -0.0001 | 2.2517 | 0.1 |
| xs1.xmt | stage1 | -0.0000 | 0.3753 | 0.0 |
| xdac.xs0_00 | trimdac | -0.0000 | 1.2333 | 0.0 |
| xdac.xc0 | trimdac | -0.0000 | 2.2517 | 0.0 |

## Samples that fail

None: every sample is within 500 uV after trim.

## Against the transistors

The trim bench (tester/abat_trim.py, the production search on the transistors) on 100 mismatch samples at tt, from build/signoff/spread100/spec/trim (runs of 246536e on 2026-12-24: signoff run --release (five corners), make box, make spread100; `make spread100`: signoff's draw of the kit's mismatch models, every device of the buffer, with the seed named in the Makefile). These samples are not the model's draws: the comparison is of the two distributions, not sample by sample.

| figure | transistors (100 samples) | model (1000 samples) | model / transistors |
|---|---|---|---|
| pre-trim sigma (uV) | 1855.5 (95% interval 1629.2 to 2155.5) | 1688.4 | 0.910 |
| pre-trim mean (uV) | -50.3 | -16.9 |  |
| post-trim mean (uV) | 81.5 | 82.0 | 1.006 |
| post-trim largest (uV) | 161.2 | 158.7 |  |
| post-trim above 500 uV | 0 | 0 |  |
| drift of the trimmed offset, largest (uV) | 396.4 | in the drift record |  |

The model's pre-trim sigma is inside the transistors' 95% interval. The model draws threshold mismatch of stage 1 and the trim DAC only (see the opening paragraph); the transistors' samples draw every term of the kit's mismatch models in every block.
