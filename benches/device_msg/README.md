# Device bench: MSG of parallel npn13G2

This bench gives the gain that one transistor of the W-band branch can offer at 94 GHz. The transistor is made of N parallel npn13G2 instances, each with Nx = 1 and with emitter and substrate (bn) on ground. Every instance is written as its own X card rather than one card with m = N, because the layout and the mismatch model act per instance. The collector current is set and the base voltage follows from it, so Ic and Vce hold at every corner.

## Testbench

We bias the device through two 1 H bias tees and take the RF ports through 1 F DC blocks, so the bias network is invisible at 94 GHz.

| Element | Connection | Purpose |
|---|---|---|
| `Ibias` | ideal current source into `feed` | sets Ic, stepped with `alter` |
| `Lc`, `Vsense` | `feed` to the collectors `c` | bias tee, and the sense source for the printed Ic |
| `Eb`, `Lb` | `vol='0.85+1000*(v(c)-1.2)'` into the bases `b` | drives the base until Vce = 1.2 V |
| `Cb`, `V1` | base to port 1 | DC block and 50 ohm port 1 |
| `Cc`, `V2` | collector to port 2 | DC block and 50 ohm port 2 |

The base drive is a linear loop with a gain of 1000, so Vce settles within 0.1 mV of 1.2 V while Ic equals the source exactly. The deck carries a `.nodeset` of 1.2 V on the collector, 0.9 V on the base and 10 K on every instance's thermal node (`x1.t` and so on). Without the thermal start the VBIC temperature limiter received NaN on the first Newton step at 85 C, and the slow_hot op then failed at every point in gmin and source stepping. An earlier drive without any nodeset also converged twice on a false point with Ic near zero, which is why the bench checks Ic and Vce at every point. With the nodeset every op of the default run and of a wider sweep (0.25 to 2.25 mA per instance, all three corners) converged without gmin stepping.

Each ngspice session covers one corner and one N and runs on one thread. Its control block loops over the currents with `foreach`, runs `op` and prints Ic, Vce and Vbe, then runs `sp lin 1 94e9 94e9` and computes the figures in ngspice's control language from S11, S21, S12 and S22. The op figures come from the `op` run just before the `sp` run of the same point.

| Corner | HBT library section | Temperature |
|---|---|---|
| typical | `hbt_typ` | 27 C |
| slow_hot | `hbt_wcs` | 85 C |
| fast_cold | `hbt_bcs` | -40 C |

The defaults are N = 8 at 4, 6, 8, 10, 12, 12.8, 14, 16 and 18.8 mA per transistor and N = 4 at 2, 3, 4, 5, 6 and 7 mA, which is 0.5 to 2.35 mA per instance. The currents 12.8, 16 and 18.8 mA are those of trim codes 0, 8 and 15 in the chosen branch of the branch study (doc/branch.rst). The results below were run before 12.8, 16 and 18.8 mA were added; doc/branch.rst gives those points.

## Figures

MSG is 10 log10 |S21/S12|, a power ratio. Note that ngspice's `db()` is 20 log10, so it must not be applied to S21/S12. K is the Rollett factor, and the available gain is MAG = MSG + 10 log10 (K - sqrt(K^2 - 1)) where K >= 1 and MSG otherwise. h21 is taken from S as -2 S21 / ((1 - S11)(1 + S22) + S12 S21).

## Running

```
.venv/bin/python -m ustor_quad.benches.device_msg --out build/device_msg
```

The options `--corner` and `--count` can be repeated to pick corners and instance counts, and `--currents` takes a list of currents per transistor in mA, applied to every count. A count other than 8 or 4 needs `--currents`. The deck and the ngspice log of each session are kept in `<out>/<corner>_N<count>/`.

Every point prints one line per figure in the form `name[corner,N<count>,<current>mA] = value`, for example `msg_db[typical,N8,10mA] = 12.0425008`.

| Name | Unit | Figure |
|---|---|---|
| `ic_ma` | mA | collector current of all N instances at the op |
| `vce_v` | V | collector-emitter voltage at the op |
| `vbe_v` | V | base-emitter voltage at the op |
| `s11_re` ... `s22_im` | | real and imaginary parts of S11, S21, S12, S22 at 94 GHz, 50 ohm |
| `k` | | Rollett stability factor |
| `msg_db` | dB | MSG, printed at every point |
| `gain_db` | dB | MAG where K >= 1, else MSG |
| `h21_db` | dB | 20 log10 \|h21\| |

The bench exits with 1 and prints nothing on stdout if ngspice reports an error, if a figure is missing, unreadable or not finite, if the printed points differ from the requested currents, if the S parameters are not at 94 GHz, if Ic is more than 1 ppm off the set current or if Vce is more than 1 mV off 1.2 V.

`tests/test_device_msg.py` runs the bench at one point (typical, N = 8, 10 mA) and recomputes MSG, K, MAG and h21 with numpy from the printed S parameters. MSG must agree within 0.01 dB, which catches a `db()` factor of 2, and K within 1e-6. A lossy pad run through the same control lines checks the MAG branch.

## Extracted array

The same sweep runs on the extracted EmitterArray cell in place of the bare instances. The cell's netlist (`build/pex/<cell>.spice`) is merged with its sidecar (`build/pex/<cell>.lk`) by `hybrid_sp.merge_inductance`, so each L is placed in series with its resistor and each K line couples two of them. A resistor without an L line is refused. The subcircuit must have exactly the ports `c`, `b`, `bias` and `vss` (in any order), and it must hold its npn13G2 instances directly.

| Port | Deck node | Connection |
|---|---|---|
| `c` | `c` | collector feed, as for the bare instances, and port 2 through `Cc` |
| `b` | `b` | port 1 through `Cb`, with no choke, because the array's own ballast carries the base current |
| `bias` | `bias` | driven by the servo through `Vbsense` (0 V), which senses the base current |
| `vss` | `0` | ground |

The servo `Eb` drives the bias pin directly, so the pin is an AC ground, as the branch's decoupled bias node is. Note that an E source passes its control voltage at AC as well. The servo therefore reads the collector through a buffer and a 1 s low pass (`Esense`, `Rsense`, `Csense`). Without the filter it fed 1000 v(c) into the bias pin at 94 GHz, and MSG of the two-instance test case came out between -15 and -11 dB.

The op needs a start for every inner node. Each node that reaches a port through resistors and inductors gets a nodeset at that port's voltage (1.2 V for the collector side, 0.9 V for the base and bias side), and the thermal nodes start at 10 K as before. With nodesets on the ports alone, the op failed on 4 and 8 instance arrays at some corners. With the collector among them it also converged on a false point where the bias source gave no current. We keep a check against that point: the base current from the bias pin must lie between 0 and Ic. The netlist is refused if two ports are joined by resistors.

The ballast is an rppd, so the deck also loads `cornerRES.lib` (`res_typ`, `res_wcs` and `res_bcs` for typical, slow_hot and fast_cold). The default currents are 12.8, 16 and 18.8 mA per transistor for 8 instances, scaled by N/8 for an array of N (6.4, 8 and 9.4 mA for 4).

```
.venv/bin/python -m ustor_quad.benches.device_msg --array emitter_array_8 --out build/device_msg
```

`--netlist` and `--sidecar` replace the files in `build/pex` when one `--array` is given. `--array` can be repeated, and a `--count` given with it runs the bare instances in the same call. The deck and log of each session are kept in `<out>/<corner>_<cell>/`. An array point is printed under its cell name, for example `msg_db[slow_hot,emitter_array_8,16mA] = ...`, and carries two more figures after `vbe_v`.

| Name | Unit | Figure |
|---|---|---|
| `vbe_v` | V | base pin voltage at the op (the devices' own Vbe is lower by the strap drop) |
| `vbias_v` | V | bias pin voltage at the op |
| `ib_ua` | uA | base current drawn from the bias pin |

## Signoff bench

`ustor_quad/benches/array_sp.py` runs one array deck per corner for signoff. It takes the model libraries and temperature from `$SIGNOFF_HEADER`, the netlist from `$SIGNOFF_NETLIST`, and works in `$SIGNOFF_DIR`. It has two bias modes:

- `--current MA` sets the collector current of the whole array with the servo as above.
- `--bias-volts V` holds the bias pin at V and the collector at 1.2 V through the choke, so Ic is free to spread in mismatch runs.

```
.venv/bin/python -m ustor_quad.benches.array_sp --cell emitter_array_8 --sidecar build/pex/emitter_array_8.lk --current 16
```

It prints `gain_db`, `msg_db`, `k`, `h21_db`, `s21_db` (20 log10 |S21|), `ic_ma`, `vce_v` and `vbias_v` as `name = value` lines, and exits with 1 on any failure, with the same checks as above. In the bias voltage mode Vce must still lie within 1 mV of 1.2 V, but Ic is not checked.

## Emitter feedback estimate

`ustor_quad/analysis/emitter_feedback.py` estimates what a series emitter impedance Ze = R + jwL does to the bare device. It adds Ze to all four entries of the bare two-port's Z at 94 GHz and gives K, MSG and MAG-or-MSG of the result. It reads the printed output of device_msg, which must hold both the bare point and the array point.

```
mkdir -p build/device_msg
.venv/bin/python -m ustor_quad.benches.device_msg --count 8 --currents 16 --array emitter_array_8 > build/device_msg/points.txt
.venv/bin/python -m ustor_quad.analysis.emitter_feedback build/device_msg/points.txt --corner slow_hot --current 16 --array emitter_array_8 --emitter-ph 2
```

The table gives K, MSG and MAG-or-MSG of the bare instances (`--count`, 8 unless given), of the array as simulated and of the estimate, with the drop of MAG-or-MSG against the bare figure. The printed K and gains of the bare point must follow from its printed S parameters within 1e-6, which catches a log whose lines were mixed up.

The test checks the estimate against ngspice. Eight bare instances at slow_hot and 16 mA, with their emitters and substrate on an ideal 2 pH inductor to ground, simulated at K = 1.1174 and MAG = 9.440 dB. The estimate from the bare run's printed S parameters gave K = 1.1183 and MAG = 9.437 dB, and at 4 pH it gave K = 1.2218 and MAG = 8.606 dB. With the substrate left on ground the simulation moved by 0.05 dB and 0.016 in K, so the estimate treats bn as part of the common lead.

## Results

Run on Sun Dec 20 01:02:07 UTC 2026 with `.venv/bin/python -m ustor_quad.benches.device_msg` and its default currents of that time (0.5 to 1.75 mA per instance), written to a scratch folder (ngspice 45). K stayed below 1 at every point, so every `gain_db` is MSG.

| Corner | Ic per instance (mA) | Ic N=8 (mA) | Ic N=4 (mA) | Vbe (V) | Vce (V) | K | MSG (dB) | \|h21\| (dB) |
|---|---|---|---|---|---|---|---|---|
| typical | 0.5 | 4 | 2 | 0.8431 | 1.19999 | 0.676 | 10.16 | 8.49 |
| typical | 0.75 | 6 | 3 | 0.8605 | 1.20001 | 0.685 | 11.08 | 9.68 |
| typical | 1 | 8 | 4 | 0.8747 | 1.20002 | 0.694 | 11.65 | 10.34 |
| typical | 1.25 | 10 | 5 | 0.8871 | 1.20004 | 0.702 | 12.04 | 10.77 |
| typical | 1.5 | 12 | 6 | 0.8984 | 1.20005 | 0.709 | 12.33 | 11.06 |
| typical | 1.75 | 14 | 7 | 0.9089 | 1.20006 | 0.716 | 12.55 | 11.26 |
| slow_hot | 0.5 | 4 | 2 | 0.8066 | 1.19996 | 0.914 | 9.00 | 6.17 |
| slow_hot | 0.75 | 6 | 3 | 0.8280 | 1.19998 | 0.926 | 9.90 | 7.36 |
| slow_hot | 1 | 8 | 4 | 0.8456 | 1.20000 | 0.938 | 10.45 | 8.03 |
| slow_hot | 1.25 | 10 | 5 | 0.8610 | 1.20001 | 0.948 | 10.83 | 8.47 |
| slow_hot | 1.5 | 12 | 6 | 0.8751 | 1.20003 | 0.959 | 11.11 | 8.76 |
| slow_hot | 1.75 | 14 | 7 | 0.8881 | 1.20004 | 0.970 | 11.32 | 8.96 |
| fast_cold | 0.5 | 4 | 2 | 0.8879 | 1.20004 | 0.474 | 11.64 | 11.47 |
| fast_cold | 0.75 | 6 | 3 | 0.9010 | 1.20005 | 0.482 | 12.57 | 12.61 |
| fast_cold | 1 | 8 | 4 | 0.9116 | 1.20006 | 0.488 | 13.13 | 13.25 |
| fast_cold | 1.25 | 10 | 5 | 0.9208 | 1.20007 | 0.493 | 13.52 | 13.66 |
| fast_cold | 1.5 | 12 | 6 | 0.9292 | 1.20008 | 0.498 | 13.81 | 13.93 |
| fast_cold | 1.75 | 14 | 7 | 0.9369 | 1.20009 | 0.502 | 14.04 | 14.12 |

N = 8 and N = 4 at the same current per instance gave the same K, MSG and h21 to within 1e-6 dB (and the same Vbe and Vce), so one row stands for both. This is expected without layout parasitics, because N identical instances in parallel scale Y by N and MSG, K and h21 are ratios of Y. N only sets the impedance level, as the S parameters at 1.25 mA per instance show.

| Corner | N | Ic (mA) | S11 | S21 | S12 | S22 |
|---|---|---|---|---|---|---|
| typical | 8 | 10 | -0.595-0.269j | 0.346+2.195j | 0.137+0.024j | -0.241-0.302j |
| typical | 4 | 5 | -0.228-0.505j | -0.281+2.601j | 0.148+0.070j | 0.185-0.434j |
| slow_hot | 8 | 10 | -0.544-0.255j | 0.427+1.749j | 0.146+0.026j | -0.183-0.317j |
| slow_hot | 4 | 5 | -0.186-0.453j | -0.027+2.044j | 0.153+0.071j | 0.228-0.417j |
| fast_cold | 8 | 10 | -0.655-0.274j | 0.222+2.792j | 0.123+0.022j | -0.325-0.283j |
| fast_cold | 4 | 5 | -0.280-0.554j | -0.666+3.400j | 0.139+0.067j | 0.115-0.456j |
