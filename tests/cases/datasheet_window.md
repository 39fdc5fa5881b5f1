# tutquad: input common-mode windows

From the four runs of `make window` on commit
abc1234; source: schematic.

| input | corner | VREF nominal | VREF 1 % low | VREF 1 % high | narrowest | set by (low, high; nominal) |
|---|---|---|---|---|---|---|
| X | tt (27 °C, 3.3 V) | 1.350 … 1.695 V | 1.334 … 1.679 V | 1.365 … 1.710 V | 1.365 … 1.679 V (314 mV) | VCE, VBC |
| Y | tt (27 °C, 3.3 V) | 1.288 … 1.702 V | 1.285 … 1.699 V | 1.291 … 1.706 V | 1.291 … 1.699 V (408 mV) | VCE, VBC |
