# Range Crossings

## 1. Points

The operating range allows the supply (0.9 to 1.8 V), the temperature (-40 to 125 C) and the process corner to be combined freely. The crossings run below takes the combinations where slow devices meet a low supply and fast devices meet a high one, and runs each block's shortest bench there once, outside CI.

| Point | Corner | Temperature | Supply |
|-------|--------|-------------|--------|
| 1 | ss | -40 C | 0.9 V |
| 2 | ff | 125 C | 1.8 V |
| 3 | ff | 125 C | 0.9 V |
| 4, 5 | sf | -40 and 125 C | 0.9 V |
| 6, 7 | fs | -40 and 125 C | 0.9 V |

The primitives carry the mirror and array benches, which are both short, so both were run. For the comparator the shortest bench that holds at each supply was run. At 0.9 V that is the low-supply bench, whose binding row already runs at points 1, 3 and 4 to 7 (every corner at -40, 27 and 125 C), so only point 2 was added, with the low-supply and kickback benches. The comparator holds no passive device, so no crossing of passive corners against transistor corners applies.

## 2. Results

The primitives' runs were made with the commands below at commit fa28f9f, one for each point and bench.

```
signoff sim signoff/primitives.toml mirror --corner CORNER --at vdd=VDD --at temp=TEMP
signoff sim signoff/primitives.toml array --corner CORNER --at vdd=VDD --at temp=TEMP
```

Every point met both rows, as listed below with the worst cell at each.

| Point | Mirror ratio error (%) | Array step error (LSB) |
|-------|------------------------|------------------------|
| ss, -40 C, 0.9 V | 3.4e-11 | 0.00025 |
| ff, 125 C, 1.8 V | 5.7e-11 | 0.00010 |
| ff, 125 C, 0.9 V | 3.4e-11 | 0.00014 |
| sf, -40 C, 0.9 V | 3.1e-11 | 0.00026 |
| sf, 125 C, 0.9 V | 4.6e-12 | 0.00034 |
| fs, -40 C, 0.9 V | 4.7e-11 | 0.00020 |
| fs, 125 C, 0.9 V | 4.8e-11 | 0.00026 |

The comparator's runs at point 2 were made at the same commit by the commands below.

```
signoff sim signoff/comparator.toml lowvdd --corner ff --at vdd=1.8 --at temp=125
signoff sim signoff/comparator.toml kickback --corner ff --at vdd=1.8 --at temp=125
```

At ff, 125 C and 1.8 V the low-supply bench made no wrong decision (its walk froze at code 32 after 6 decisions), and the kickback was 97.3 mV, against 67.2 mV at ff, 27 C and 1.2 V and the stretch row's 5 mV. The 0.9 V points of the low-supply row made no wrong decision either (Comparator Sizing report, Section 15).

The kickback bench was also tried at point 1 (ss, -40 C, 0.9 V). It printed no figure, because no decision was made within the 2 ns evaluate phase of its 250 MHz clock. The comparator is specified at 50 MHz at 0.9 V, so this case is outside the specification, and no row was added for it.
