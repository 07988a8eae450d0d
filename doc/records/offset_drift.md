# Drift of the trimmed offset (model)

The offset of each of the 1000 spread samples (same draws, seed as in the spread record) at the code that the search found, moved across the supply and temperature box 1.08 V -10 C, 1.08 V 30 C, 1.08 V 70 C, 1.2 V -10 C, 1.2 V 70 C, 1.32 V -10 C, 1.32 V 30 C, 1.32 V 70 C at the tt process, against its value at the trim condition.

Made by model/records.py (`make records`), from these parameter files of the model bench (runs of 246536e on 2026-12-24: signoff run --release (five corners), make box, make spread100). Every figure on this page is a **model** figure.

| corner | process, supply, temperature | netlist | file | sha256 |
|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C | extracted core | build/signoff/abat/spec/model/tt/model_parameters.json | 15827f815fc7 |
| ss_cold | ss, 1.08 V, -10 C | extracted core | build/signoff/abat/spec/model/ss_cold/model_parameters.json | 7eeaaecbb7db |
| ss_hot | ss, 1.08 V, 70 C | extracted core | build/signoff/abat/spec/model/ss_hot/model_parameters.json | 0ed43f9807f5 |
| ff_cold | ff, 1.32 V, -10 C | extracted core | build/signoff/abat/spec/model/ff_cold/model_parameters.json | 47b898fdd6ee |
| ff_hot | ff, 1.32 V, 70 C | extracted core | build/signoff/abat/spec/model/ff_hot/model_parameters.json | 750b7b1e078f |
| tt_1v08_30c | tt, 1.08 V, 30 C | extracted core | build/signoff/box/spec/model/tt_1v08_30c/model_parameters.json | 8dbdc1e56b8e |
| tt_1v08_70c | tt, 1.08 V, 70 C | extracted core | build/signoff/box/spec/model/tt_1v08_70c/model_parameters.json | 02c38cf0c5a8 |
| tt_1v08_m10c | tt, 1.08 V, -10 C | extracted core | build/signoff/box/spec/model/tt_1v08_m10c/model_parameters.json | e94e8f15e30a |
| tt_1v2_70c | tt, 1.2 V, 70 C | extracted core | build/signoff/box/spec/model/tt_1v2_70c/model_parameters.json | 00bba10ec6eb |
| tt_1v2_m10c | tt, 1.2 V, -10 C | extracted core | build/signoff/box/spec/model/tt_1v2_m10c/model_parameters.json | b6ee3ff593e9 |
| tt_1v32_30c | tt, 1.32 V, 30 C | extracted core | build/signoff/box/spec/model/tt_1v32_30c/model_parameters.json | c47b70593622 |
| tt_1v32_70c | tt, 1.32 V, 70 C | extracted core | build/signoff/box/spec/model/tt_1v32_70c/model_parameters.json | 753a141e95f3 |
| tt_1v32_m10c | tt, 1.32 V, -10 C | extracted core | build/signoff/box/spec/model/tt_1v32_m10c/model_parameters.json | 36b505d903c5 |

## Across the box

| figure | value |
|---|---|
| largest change (uV) | 438.8 (sample 387) |
| mean of each sample's largest change (uV) | 91.9 |
| samples over 1500 uV | 0 |

## Against the process corners

Not the drift of the specification: each change below includes a process shift that one die never sees. It shows how far the same code holds when the trim step, the sensitivities and the code-0 offset move with the corner.

| corner | point | mean change (uV) | sigma (uV) | largest magnitude (uV) |
|---|---|---|---|---|
| ss_cold | ss, 1.08 V, -10 C | -0.3 | 77.1 | 313.7 |
| ss_hot | ss, 1.08 V, 70 C | +3.0 | 75.7 | 330.9 |
| ff_cold | ff, 1.32 V, -10 C | -2.2 | 64.1 | 276.1 |
| ff_hot | ff, 1.32 V, 70 C | +1.5 | 57.4 | 217.5 |
