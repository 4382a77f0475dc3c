<!-- Summary that CACE 2.13.0 wrote for the short SKY130 datasheet in run CA2 (python -m cinch_tone.characterise.cace_run --short --kit sky130); the lines below are as CACE wrote them -->

# CACE Summary for tonegen

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| THD, harmonics 2 to 9 | ngspice              | thd                  |               ​ |          ​ |            ​ |          ​ |       -45 dB | -49.167 dB |   Pass ✅    |
| HD2                  | ngspice              | hd2                  |               ​ |          ​ |            ​ |          ​ |          any | -85.977 dBc |   Pass ✅    |
| HD3                  | ngspice              | hd3                  |               ​ |          ​ |            ​ |          ​ |          any | -68.158 dBc |   Pass ✅    |
| HD4                  | ngspice              | hd4                  |               ​ |          ​ |            ​ |          ​ |          any | -104.680 dBc |   Pass ✅    |
| HD5                  | ngspice              | hd5                  |               ​ |          ​ |            ​ |          ​ |          any | -110.739 dBc |   Pass ✅    |
| HD6                  | ngspice              | hd6                  |               ​ |          ​ |            ​ |          ​ |          any | -112.558 dBc |   Pass ✅    |
| HD7                  | ngspice              | hd7                  |               ​ |          ​ |            ​ |          ​ |          any | -89.076 dBc |   Pass ✅    |
| HD8                  | ngspice              | hd8                  |               ​ |          ​ |            ​ |          ​ |          any | -110.140 dBc |   Pass ✅    |
| HD9                  | ngspice              | hd9                  |               ​ |          ​ |            ​ |          ​ |          any | -49.224 dBc |   Pass ✅    |
| SFDR                 | ngspice              | sfdr                 |             any | 49.224 dBc |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Differential amplitude, peak to peak | ngspice              | amplitude            |          200 mV | 364.525 mV |            ​ |          ​ |       600 mV | 364.525 mV |   Pass ✅    |
| Supply current       | ngspice              | supply_current       |               ​ |          ​ |            ​ |          ​ |      1000 uA |  85.712 uA |   Pass ✅    |
| Window settling      | ngspice              | settling             |        -0.01 dB |   0.000 dB |            ​ |          ​ |      0.01 dB |   0.000 dB |   Pass ✅    |
| Start-up, periods after enable | ngspice              | startup_periods      |               ​ |          ​ |            ​ |          ​ |   10 periods | 1.000 periods |   Pass ✅    |
| Window settling      | ngspice              | settling             |        -0.01 dB |   0.000 dB |            ​ |          ​ |      0.01 dB |   0.000 dB |   Pass ✅    |
| Share of samples with SFDR at the threshold or above | ngspice              | sfdr_pass            |             0.9 |        1.0 |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| SFDR                 | ngspice              | sfdr                 |             any | 49.204 dBc |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Window settling      | ngspice              | settling             |        -0.01 dB |  -0.001 dB |            ​ |          ​ |      0.01 dB |   0.000 dB |   Pass ✅    |

