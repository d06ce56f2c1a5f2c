# cmllat_x1

| Figure | tt | ss | ss_cold | Unit |
| --- | --- | --- | --- | --- |
| Hardened toggle clock, at least | - | - | 57 | MHz |
