# Logara: the design as built

Logara is a fractional-N digital PLL IP in SKY130. From a 50 MHz reference it makes the 400 to
600 MHz fabric clock of a network-on-chip, at 1.8 V ±5 % over -40 to 125 °C (the
specification). A bang-bang detector compares the reference with the divider's output after a
digital-to-time converter (DTC) has delayed it. The DTC cancels the residue of the first-order
accumulator that dithers the divide ratio. A digital proportional-integral filter tunes a
ring oscillator (DCO) through a coarse band and three fine stages. The analog blocks are
hand-written SPICE on the kit's devices, the logic is synthesisable SystemVerilog, and the
benches are plain ngspice decks driven by Python.

Figures below name the run or file that gave them. Design values are marked as such. "Sign-off
run" means the sign-off run of commit f55927f (blocks bench at tt, ss and ff). That run came
before junction geometry was added to every device, and it has not been rerun since.

## Loop numbers

| quantity | value | source |
|---|---|---|
| reference | 50 MHz, one decision a reference cycle | specification |
| ratio N | N_INT + FRAC / 2^16, 8.0 to 12.0 (N_INT 8..12, 12 only with FRAC 0) | `rtl/regs.sv`, commit check |
| test points | N = 9.375 (468.75 MHz, FRAC 24576); N = 9 + 1/64 (FRAC 1024) | specification; register reset values |
| loop bandwidth | 1.5 MHz | specification |
| detector jitter used for the gains | σ = 8 ps, K_bb = 0.8 / σ | design value (review R12) |
| proportional step | 1.9 ps of edge movement a decision | design value, from 2π·BW / (f_ref·K_bb) |
| integral step | Ki = Kp/16 to Kp/32 | design range. The loop bench sets it from the fitted F3 step |
| F3 LSB | 0.24 / 0.25 / 0.27 ps of period (tt / ss / ff) | sign-off run |
| coarse step | 112 / 144 / 87 ps of period (tt / ss / ff) | sign-off run |
| DTC LSB | 2.34 / 3.11 / 1.78 ps (tt / ss / ff) | sign-off run |
| DTC range | 5.40 / 7.15 / 4.10 ns (tt / ss / ff) | sign-off run |
| latency | decision used two reference edges after the edge it judged | `rtl/` timing, below |

## Blocks

Leaves are one subcircuit a file in `spice/`. `spice/dco.sp` and `spice/logara.sp` hold
instances only. Buses are written `name_i` in the netlists.

| leaf | ports | what it is |
|---|---|---|
| `dco_coarse` | `en fb out cdis_0..46 s1_0..7 s2_0..5 vdd vss` | NAND enable, 47 OR2 cells, 48 taps through 6 × 8:1 then 6:1 transmission-gate selectors. Band k selects tap k; `cdis_i` = 1 holds cell i high. `en` = 0 stops the ring with every node high |
| `dco_fine` | `in out f1_0..3 f2_0..31 f3_0..15 vdd vss` | F1: 4 hysteresis cells. F2: 32 NOR varactors. F3: 16 tri-state varactors. Thermometer codes, and each bit set lengthens the period |
| `mmd` | `clk rst p_0 p_1 p_2 out clk2 vdd vss` | three TSPC 2/3 cells, N = 8 + 4·p_2 + 2·p_1 + p_0. `clk2` comes from its own ÷2 flop. A ratio written at R_k sets cycle k+1 |
| `dtc` | `in out dsel1_0..8 dsel2_0..7 dcap_0..4 vdd vss` | 72-tap loaded inverter line, 9 × 8 selector (tap = 8·row + column), 5-bit switched MIM fine load. Code = 32·tap + fine, 0..2303 |
| `bbpd` | `ck ref late vdd vss` | StrongARM sense amplifier fired by `ck`, armed once a cycle, SR latch, flop on the reference's falling edge. `late` = 1 means the divider edge came after the reference |
| `outbuf` | `in oe out vdd vss` | `oe` retimed on the ring's own clock (glitch-free gate), tapered inverters into 0.5 pF |

The top level `logara_analog` (`spice/logara.sp`) gives each block its own supply
(`vdd_dco vdd_mmd vdd_dtc vdd_pd vdd_buf`), so a bench can read each block's power.

## Logic

Everything runs on `clk_ref` (50 MHz) with the asynchronous active-low reset `rst_n`. The top
is `logara_ctrl`, and `logara_cosim` wraps it for ngspice's d_cosim.

| module | job |
|---|---|
| `regs` | register port and settings, the N_INT/FRAC pair checked at commit, sticky errors |
| `seq` | start-up and mode sequencer: `dco_en`, `oe`, `mmd_rst` and the datapath's enables |
| `pi_filter` | saturating PI filter on the fine word W (Q16.8 in F3 LSBs) with a gear shift: the gains start 2^gear higher and halve every 32 decisions |
| `dco_map` | W to the F2/F3 thermometer codes. F2:F3 are joined by K23 and a first-order ΣΔ puts W's fraction onto F3. Band to `cdis`, `s1`, `s2`. F1 count |
| `frac_acc` | 16-bit first-order accumulator. `p` carries the next cycle's carry |
| `dtc_map` | code = clamp((g·acc >> 20) + DTC_OFFSET, 0, 2303), launched on the falling edge |
| `lms` | sign-sign trim of the DTC gain g, each decision paired with the residue that coded its edge |
| `lock_det` | lock over a window of decisions. Loss of lock only on a saturated integral or a counted slip |

Fine map in tracking. F1 stays frozen. f2 = min(⌊Wint / K23⌋, 32) and
f3 = min(Wint − f2·K23 + d, 16), where d is the ΣΔ bit. The tracking range is Wint = 0 to
32·K23 + 16. Each step of Wint adds one F3 LSB, and at each multiple of K23 one F2 cell
replaces K23 F3 cells. For a true F2/F3 ratio within K23 ± 1, the period therefore never
steps back by more than one F3 LSB (RTL bench case `dco_map_tracking`).

## Timing at the reference edges

R_k is a reference rising edge. The falling edge R_k + 10 ns launches the DTC controls.

| edge | what happens |
|---|---|
| R_k | `p` for cycle k+1 registered (the divider's one-cycle latency). acc_k registered. The DTC code g·acc_k + offset, computed during cycle k−1, registered. f2 and f3 from the decision taken at this edge |
| R_k + 10 ns | DTC code for the edge that ends cycle k launched. The edge that ended cycle k−1 has left the line, and the next one is at least 4 ns away |
| about R_(k+1) | divider edge ending cycle k passes the DTC and is judged by the detector |
| R_(k+1) + 10 ns | decision retimed by the detector's flop |
| R_(k+2) | decision used: PI filter, and LMS paired with acc_k (the accumulator delayed one more register) |

`late` reaches the logic only 10 ns before the rising edge. Both possible next words are
therefore computed from registers, and `late` only selects between them, both in `pi_filter`
and in `dco_map`. A DTC_OFFSET write sampled at R_k enters the code registered at R_(k+1):
the first delayed cycle is the one after the write's (RTL bench case `dtc_offset_write`).

## Registers

Writes are sampled at the rising edge of `clk_ref`. `reg_rdata` is combinational from the
address. Unlisted bits read 0 and are ignored on write. A refused write keeps the old value and
sets the sticky `err_range`. The reset values below are design values.

| addr | name | bits | meaning | reset |
|---|---|---|---|---|
| 0 | CTRL | [1:0] mode | 0 integer, 1 fractional, 2 hold, 3 open-loop test | 1 |
| | | [2] start_stored | command, reads 0: load BAND, F1, INTEG, GAIN and start tracking | 0 |
| | | [3] commit | command, reads 0: apply the N_INT and FRAC shadows together if the pair is valid | 0 |
| | | [4] run | 0 stops the ring | 0 |
| | | [5] lms_en | DTC gain trim, fractional mode only | 0 |
| 1 | N_INT | [3:0] | shadow of the ratio's integer part. Any value is accepted | 9 |
| 2 | FRAC | [15:0] | shadow of the fraction, α = FRAC / 2^16. Any value is accepted | 24576 |
| 3 | BAND | [5:0] | stored coarse band 0..47. Above 47 is refused. In open loop a write restarts the ring | 24 |
| 4 | F1 | [2:0] | stored F1 count 0..4. Above 4 is refused | 2 |
| 5 | INTEG | [15:0] | stored integral, the integer part of W in F3 LSBs. Clamped to the tracking range when loaded | 136 |
| 6 | GAIN | [15:0] | stored DTC gain g, 4 fraction bits (g/16 DTC codes a DCO period) | 16000 |
| 7 | KP | [15:0] | proportional step, 1/256 F3 LSB a decision | 207 |
| 8 | KI | [15:0] | integral step, same unit | 8 |
| 9 | LOCK_W | [7:0] | lock window in decisions, 1..255. 0 is refused | 32 |
| 10 | LOCK_R | [7:0] | longest run of equal decisions allowed in a window, 1..255. 0 is refused | 8 |
| 11 | K23 | [4:0] | F2 step in F3 LSBs, 1..16. Other values are refused | 8 |
| 12 | MU | [7:0] | LMS step in LSBs of g | 2 |
| 13 | STATUS | read | [0] locked, [4:1] sequencer state, [5] oe, [6] dco_en, [7] integral at a rail, [8] err_pair, [9] err_range, [10] lock_lost, [11] sat_seen (8..11 sticky) | |
| | | write | a 1 in bits 8..11 clears that bit | |
| 14 | DTC_CODE | read [11:0] | the DTC code now launched | |
| 14 | DTC_OFFSET | write [15:0] | signed phase-step offset in DTC LSBs. It is added to g·acc before the clamp, in every mode, from the cycle after the write's | 0 |
| 15 | GEAR | [2:0] | gear at a start from stored codes: Kp, Ki and μ start 2^GEAR higher and halve every 32 decisions | 0 |

Commit check. Only the pair is checked: N_INT must be 8..12, and 12 needs FRAC = 0. An invalid
pair refuses the whole commit and sets `err_pair`, and the active pair stays. To go from 9.375
to 12.0, write N_INT = 12, then FRAC = 0, then commit (RTL bench cases `commit_pair` and
`commit_refused`).

## Modes and sequencer states

| mode | what runs |
|---|---|
| integer | α = 0. The DTC code is DTC_OFFSET alone and the LMS is off |
| fractional | accumulator, DTC cancellation, and the LMS when `lms_en` is set |
| hold | integral, W, gain and F1/F2 frozen. The ΣΔ keeps dithering F3. Divider and accumulator run. The lock detector reports but never declares lock. Leaving hold kicks the gear up from the held codes |
| open-loop test | codes from the registers (W = INTEG, F1 live), `oe` high. A BAND write goes through stop, change, start |

| code | state | ring | `oe` |
|---|---|---|---|
| 0 | OFF: after reset and after every stop. Leaves on `run` with open loop or a pending start_stored | stopped | 0 |
| 1 | BSEARCH: not built. No transition enters it, and if entered it falls back to OFF | stopped | 0 |
| 2 | LOAD: BAND and F1 loaded at the edge entering it, INTEG and GAIN at its end | stopped | 0 |
| 3 | START: divider in reset, then the GEAR register is loaded | running | 0 |
| 4 | TRACK: loop closed. The first 3 decisions after the divider starts are not used | running | 0 |
| 5 | LOCKED: as TRACK. Loss of lock or a committed ratio change goes back to TRACK. A long run of equal decisions kicks the gear up and keeps lock | running | 1 |
| 6 | HOLD: mode 2 | running | 1 only after a lock with the present band and ratio |
| 7 | STOP: one cycle before every stop | running | 0 |
| 8, 9, 10 | OL_LOAD, OL_START, OPEN: open-loop test | stopped, running, running | 1 in OPEN |

Coarse codes change only while `dco_en` and `oe` are low: at the edge from OFF into LOAD or
OL_LOAD, after a whole OFF cycle with the ring stopped. `run` = 0 stops from any state. A
start_stored command or open-loop mode in a running closed-loop state stops first.

## Not built

The pending list (`signoff/pending`) gives each with its reason. Not built:
- band search over the 48 bands, counting `clk2`
- acquisition moving F1 and re-acquisition near an F2 rail
- the reference monitor
- the cycle-slip counter (`lock_det`'s slip input is tied low)
- the behavioural model, the noise budget and the logic's flow

## Where the build departs from the first design values

- **Coarse step about 110 ps of period at tt, not 60-70 ps.** An OR2 cell is two inverting
  stages. Chains at tt gave about 100 ps of period a cell at the least, whatever the widths
  (Design failures, section Coarse ring). The fine stages are sized against the measured step. F1 spans 226 ps
  at tt, 2.0 coarse steps, and is still 64 % over the row's floor at ss (sign-off run).
- **Fine stage fixed delay 645 ps of period and T_min 1.04 ns at tt**, against the design
  values of 260 ps and 1.0 ns. The 645 ps comes from a development run of the fine stage alone
  at tt with all codes 0, and the 1.04 ns from the sign-off run. Six loaded inverting stages
  are the least this structure takes. 600 MHz is still reached at ss with 328 ps to spare
  (sign-off run).
- **The divider applies a ratio one cycle after it is written**, so `frac_acc` writes the next
  cycle's carry. The DTC code and the LMS pairing stay on cycle k.
- **`clk2` comes from its own divide-by-two flop**, not from the first 2/3 cell (review S1).
- **Register 15 is GEAR**, the gear at a start from stored codes. **Register 14 writes
  DTC_OFFSET** (review R17).
- **Commit checks the N_INT and FRAC pair**, not each write (review S5).
- **The transistor loop runs outside the sign-off run.** At about 1900 transistors it ran at
  about 10 ns of circuit time a minute on one core, which is over two hours a corner (README,
  Results).
