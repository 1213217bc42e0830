# Design scripts

These scripts size the modulator from ngspice sweeps of the SG13G2 devices and from a behavioural model of the loop. Run them from the project root in the order below, because each later script reads the tables that the earlier ones write under build/design/.

```
python3 design/gmid.py
python3 design/coefficients.py
python3 design/budget.py
python3 -m pytest tests
```

You need Python 3 with numpy, ngspice on the PATH (or named by NGSPICE) and PDK_ROOT pointing at the installed kit. Each ngspice run happens in its own folder under build/design/run/, with the kit's .spiceinit copied beside the deck and one thread. A script stops with a message and a non-zero exit when ngspice fails, writes no table, or writes one that cannot be read.

| Script | Simulates | Writes | Runtime on one core |
|---|---|---|---|
| gmid.py | 6 ngspice decks | gmid_DEVICE_CORNER.csv, tgate_ss_cold.csv, switch_sizes.csv, switch_chosen.csv | about 2 s |
| coefficients.py | behavioural loop | coefficients_sine.csv, coefficients_dc.csv, coefficients_grid.csv, coefficients_gain.csv, coefficients_chosen.csv | about 20 s |
| budget.py | hand models on the tables, 11 comparator transients | budget_fia1.csv, budget_fia2.csv, budget_design_fia1.csv, budget_design_fia2.csv, budget_noise.csv, budget_power.csv, budget_common_mode.csv | about 30 s |

## Device tables

gmid.py sweeps VGS from 0 to 1.2 V in 10 mV steps for sg13_lv_nmos and sg13_lv_pmos, 5 um wide, at L = 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 2, 6 and 8 um. The two long lengths are those of the FIA2 and FIA1 NMOS. It covers tt (27 C), ss_cold (ss, -20 C), ff_hot (ff, 85 C), and sf and fs at 27 C for the common-mode budget. The figures come from the PSP operating-point outputs, and PMOS values are given as magnitudes with VGS meaning VSG.

| Column | Meaning |
|---|---|
| l_um, vgs_v | Channel length and gate-source voltage |
| id_per_w_ua_um | Drain current density at VDS = 0.6 V |
| gm_id_per_v, gm_gds | gm/ID and intrinsic gain at VDS = 0.6 V |
| ft_ghz | gm / (2 pi Cgg), with Cgg including both overlaps |
| vth_v, gamma | Threshold, and thermal noise factor sid / (4 k T gm) |
| cgg_ff_um, cjs_ff_um | Total gate capacitance and source junction capacitance per micron of width |
| id_diode_ua_um, gm_id_diode_per_v, gm_gds_diode | The same device diode-connected (VDS = VGS), which is the bias of an FIA inverter with input and output at VCM |

Import the module to use the tables: `gmid.load(device, corner)`, `gmid.curve(device, corner, length)`, `gmid.at_vgs(...)`, `gmid.gm_id_at_density(...)`, `gmid.density_at_gm_id(...)` and `gmid.chosen_switch()`.

The script also sweeps ip/tgate.spice at ss_cold and 1.08 V from 0 to VDD with 1 mV across the gate, for widths of 1 to 16 um, and sizes the shared L = 0.25 um switch for 90 % of the 2.5 kOhm limit over 0.3 to 0.9 V. The chosen width is then simulated once more as a check.

## Loop coefficients

coefficients.py runs the normalised loop of the architecture, finds the largest stable sine from the SQNR against amplitude, and picks a1 and b2 from grids so that both integrators stay within 0.5 FS (0.3 V differential). With c2 = a1 b2 the ideal bitstream does not depend on a1 and b2 at all, so only the swings and the finite-gain leakage change with them. SQNR uses 65536 samples, a Blackman-Harris window and a 1 kHz tone in a 20 kHz band at 5.12 MHz. Where it matters for a budget, the noise power is averaged over seeded starting states to smooth out idle tones.

## Budgets

budget.py first sizes both FIAs by hand from the tables and states the in-band error with those sizes. It then reads the design's own FIAs from the netlists and states their droop, gain and settling, the reservoir charge and power at every corner, and the common-mode equilibrium of both integrators. Each table's heading says which sizes it uses.

| Table | FIA sizes |
|---|---|
| FIA1 and FIA2 (hand sizing) | searched by the script over L = 0.35 to 2 um |
| In-band error | hand sizing |
| FIA1 and FIA2 (design) | read from the netlists |
| Power of the reservoirs | read from the netlists |
| Common mode | read from the netlists |

The hand model holds each inverter's input and output at VCM, so every device runs at VDS = VGS, and lets the reservoir plates float to where the NMOS and PMOS currents are equal. The common-mode model is a per-side charge balance of the switched capacitors with the FIAs carrying no common-mode current. The comparator's strobe charge comes from a short transient of ip/comparator.spice at each case.

### Design sizes

FIA1 is read from ip/integrator1.spice, where it is written out device by device. FIA2 is read from ip/fia.spice with the values of the XFIA line in ip/integrator2.spice over the cell's defaults. The reader finds each FIA by its topology, not by instance names.

1. The reservoir is the antiparallel pair of cap_cmim halves, and its capacitance comes from their width and length with the kit's typical 1.5 fF/um2 and 40 aF/um of edge.
2. The top plate is the one that a PMOS recharges from VDD, and the bottom plate the one that an NMOS recharges from VSS.
3. The rails are the far sides of the enable switches on the plates.
4. The inverters are the devices sourced from the rails, grouped by output. Their widths are summed per inverter, so the two PMOS halves count as one device, and both inverters must match.
5. Each plate's load is its cparasitic wire load, which already holds the MIM bottom plate, plus the junctions of the recharge and enable switches on it.

The inverter sources sit on the rails behind the enable switches and are not counted on the plates. Only the plates are returned to the supplies each cycle, so the rails' capacitance carries no net charge from the outputs. The hand sizing still counts the inverter sources on the plates, as it has no enable switches.

The script stops with a message when a netlist is missing, when a device lacks a size or a parameter has no value, or when the reservoir, the switches or the two inverters cannot be found. The lengths that it reads must be in the device tables, and tests/test_design.py checks that.

The script prints whether every common-mode equilibrium lies within 30 mV of VCM, the target of the Common mode section of FIA Delta-Sigma Modulator Architecture, and names each case and integrator that does not, with its offset and how far beyond 30 mV it lies. It does not stop on such a case.
