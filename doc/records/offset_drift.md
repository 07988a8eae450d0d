# Drift of the trimmed offset (model)

The offset of each of the 1000 spread samples (same draws, seed as in the spread record) at the code that the search found, moved across the supply and temperature box 1.2 V -10 C, 1.08 V -10 C, 1.08 V 30 C, 1.08 V 70 C, 1.2 V 70 C, 1.32 V 70 C, 1.32 V 30 C, 1.32 V -10 C at the tt process, against its value at the trim condition.

Made by model/records.py (`make records`), from these parameter files of the model bench (CI run of b3b74b7, make box and make spread100 of 2026-12-25). Every figure on this page is a **model** figure.

| corner | process, supply, temperature | netlist | file | sha256 |
|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C | extracted core | build/signoff/abat/spec/model/tt/model_parameters.json | 51382a5f5a84 |
| ss_cold | ss, 1.08 V, -10 C | extracted core | build/signoff/abat/spec/model/ss_cold/model_parameters.json | 423a7f0e3a91 |
| ss_hot | ss, 1.08 V, 70 C | extracted core | build/signoff/abat/spec/model/ss_hot/model_parameters.json | 64f8f34adb0f |
| ff_cold | ff, 1.32 V, -10 C | extracted core | build/signoff/abat/spec/model/ff_cold/model_parameters.json | 7e3181fed7d3 |
| ff_hot | ff, 1.32 V, 70 C | extracted core | build/signoff/abat/spec/model/ff_hot/model_parameters.json | d85055dd9c12 |
| tt_1v08_30c | tt, 1.08 V, 30 C | extracted core | build/signoff/box/spec/model/tt_1v08_30c/model_parameters.json | 7583759b3079 |
| tt_1v08_70c | tt, 1.08 V, 70 C | extracted core | build/signoff/box/spec/model/tt_1v08_70c/model_parameters.json | a0d82ef69be6 |
| tt_1v08_m10c | tt, 1.08 V, -10 C | extracted core | build/signoff/box/spec/model/tt_1v08_m10c/model_parameters.json | d1fb2ef833ea |
| tt_1v2_70c | tt, 1.2 V, 70 C | extracted core | build/signoff/box/spec/model/tt_1v2_70c/model_parameters.json | 97d58315514f |
| tt_1v2_m10c | tt, 1.2 V, -10 C | extracted core | build/signoff/box/spec/model/tt_1v2_m10c/model_parameters.json | b16e459e85c9 |
| tt_1v32_30c | tt, 1.32 V, 30 C | extracted core | build/signoff/box/spec/model/tt_1v32_30c/model_parameters.json | 85d670d2f2e2 |
| tt_1v32_70c | tt, 1.32 V, 70 C | extracted core | build/signoff/box/spec/model/tt_1v32_70c/model_parameters.json | 017120092f28 |
| tt_1v32_m10c | tt, 1.32 V, -10 C | extracted core | build/signoff/box/spec/model/tt_1v32_m10c/model_parameters.json | 6142c32418f0 |

## Across the box

| figure | value |
|---|---|
| largest change (uV) | 484.4 (sample 387) |
| mean of each sample's largest change (uV) | 99.1 |
| samples over 1500 uV | 0 |

## Against the process corners

Not the drift of the specification: each change below includes a process shift that one die never sees. It shows how far the same code holds when the trim step, the sensitivities and the code-0 offset move with the corner.

| corner | point | mean change (uV) | sigma (uV) | largest magnitude (uV) |
|---|---|---|---|---|
| ss_cold | ss, 1.08 V, -10 C | -0.6 | 92.5 | 378.2 |
| ss_hot | ss, 1.08 V, 70 C | +3.2 | 84.3 | 371.0 |
| ff_cold | ff, 1.32 V, -10 C | -2.4 | 76.0 | 329.5 |
| ff_hot | ff, 1.32 V, 70 C | +1.7 | 66.7 | 272.2 |
