# Model agreement at ff_hot and the cells' input common mode

## Problem

The first cut of the model took every cell's Gm with its inputs on VCM. It agreed with the transistors within 0.07 % at tt and ss_hot, but at ff_hot it gave 955.2 kHz against the transistors' 923.4 kHz, +3.45 % against the 2 % limit of row `model_agreement` (bench `model`, the drawn core's reduced extraction with the rest schematic, first run at ff_hot in `build/model/ff_hot`).

## Cause

At ff_hot the unit cell's Gm falls by 1.40 % with its inputs 20 mV above VCM and by 3.65 % at 40 mV (block deck of bench `model`). The slave's nodes do not sit on VCM. Replicas of the four nodes, each integrator with the cells on its node and its inputs on VCM, put them 22.8, 43.4, 40.3 and 43.5 mV above VCM at ff_hot, against 4.4 to 23.8 mV at tt. Every cell that takes a node's voltage therefore runs slower in the slave than in the block deck, the damping cells included. The master's cells lose Gm the same way, but the trim takes that up, so it is the slave's share alone that the model missed.

The bank's off switches are a loss as well at ff_hot, 1.40 uS for bit 3 from the block deck, and the model held it from the start. With it the slave is 5 % slower than with ideal switches, and the model's integrator matches the simulated one's conductance and capacitance at codes 0 and 15 to within 1e-5 %.

## Fix

The block deck now simulates the unit cell with its inputs 20 and 40 mV above VCM and the four node replicas. The model fits Gm against the input common mode as a parabola through 0, 20 and 40 mV, and takes each cell's Gm at the common mode of the node it reads. The master's cells take the common mode of the master's nodes over the last 6 us of the master deck.

## Results

Bench `model` after the fix, runs `build/model/CORNER`, every figure named `model_` from the model and `slave_` from the transistors.

| Corner | Model cutoff at the trim | Transistors' cutoff | Error |
|---|---|---|---|
| tt | 983.1 kHz | 983.6 kHz | -0.05 % |
| ss_hot | 966.0 kHz | 966.1 kHz | -0.01 % |
| ff_hot | 912.1 kHz | 923.4 kHz | -1.23 % |
| ss_cold | 977.8 kHz | 979.5 kHz | -0.17 % |
| ff_cold | 991.9 kHz | 994.7 kHz | -0.29 % |

At ff_hot the model is now 1.2 % slow. Its DC gain is +0.26 dB against the transistors' +0.07 dB, because the model's input cell reads VCM and its feedback cell node 2 at 43 mV. The node replicas take their inputs on VCM, not on the node before, so the common modes that the model uses are close but not those of the chain.

## The slave's cutoff at ff_hot

The transistors' slave runs at 923.4 kHz at ff_hot, below the 940 kHz limit. The model, fitted in run `build/model/ff_hot` and calibrated to a master at 1 MHz, splits the error as follows. Each line takes one cause out of the model and keeps the rest.

| Model at ff_hot | Cutoff |
|---|---|
| As fitted | 912.4 kHz |
| Off switches without leakage | 963.0 kHz |
| Slave nodes on VCM | 955.5 kHz |
| Both | 1005.1 kHz |
| Both, and the master's nodes on VCM as well | 980.0 kHz |

The off switches' loss and the slave's common mode each take about 5 % from the cutoff, and the master's own common mode gives back about 2.5 % of it through the trim. A fix has to hold the off bottom plates away from the leakage, or keep the slave's nodes on VCM, or both. Neither is built.
