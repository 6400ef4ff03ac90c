# Plackett-Burman screen of the MJ baseline and the DDC

## 1. Purpose

The specification asks the tool to reproduce the reference thesis's
Plackett-Burman screen: a ranking of supply, device corner, mismatch,
temperature and the wire's width, spacing and thickness by their effect on
delay and energy. The screen's result is the ranked list, not a sizing. The
thesis's abstract names Vdd, tox, Vth, spacing, width and thickness as the most
significant parameters for the delay and power of its drivers.

The screen ran on the hand-sized MJ baseline (`design/mj_hand.toml`, run
`screen_mj`) and on the first link's DDC (then `design/sizes.toml`, now `design/first_link.toml`, run
`screen_ddc`), both at commit 3af9268 with ngspice seed 1. The runs' reports,
`runs/screen_mj/report.md` and `runs/screen_ddc/report.md`, hold every
contrast and every run; their `screen.json` files hold the same numbers, from
which `misa-swing screen-plot runs/screen_mj/screen.json
doc/screen_mj_effects.png` and the same command for `screen_ddc` drew the two
charts below.

## 2. Design

The design is pyDOE3's 12-run Plackett-Burman matrix over 11 columns, folded
over to 24 runs by appending its negation, so that no main effect is aliased
with a two-factor interaction (design-review finding 4). The seven factors sit
on columns 1 to 7 and columns 8 to 11 are dummies. Each run is one prbs deck
(PRBS7, 1 Gb/s, 20 fF on dout) at the typical wire variant. The factor levels
and the way each reaches the deck are given in the tool document (misa-swing
tool core, section 12). In short:

| Factor | Low | High | Centre |
|--------|-----|------|--------|
| supply | 1.08 V | 1.32 V | 1.2 V |
| corner | ss | ff | tt |
| mismatch | none | one sample (seed 1) | none |
| temperature | −40 °C | 125 °C | 27 °C |
| width | −10 % | +10 % | nominal 0.5 um |
| spacing | −10 % | +10 % | nominal 1.0 um |
| thickness | −10 % | +10 % | nominal 0.49 um (kit ITF, Metal3) |

The kit's corner sections move the oxide thickness and the threshold together:
`mos_ss` sets the lv NMOS oxide factor `toxo` to 1.04 and the flat-band
parameter `dphibo` to 1.207, `mos_ff` sets 0.96 and 0.814 (tt: 1.00 and
0.9915). The corner factor therefore stands for the thesis's tox and Vth at
once.

Through the tool's wire model, the three wire factors move the 2 mm Metal3
wire (354.1 Ω, 189.7 fF nominal, of which 158.8 fF is sidewall coupling to the
two shields) as follows:

| Level | R Ω | C fF |
|-------|-----|------|
| width 0.9 / 1.1 | 393.5 / 321.9 | 188.5 / 190.9 |
| spacing 0.9 / 1.1 | 354.1 / 354.1 | 206.5 / 176.5 |
| thickness 0.9 / 1.1 | 393.5 / 321.9 | 173.9 / 205.6 |

The responses are the wire delay (din at 50 % to the far end crossing the
middle of its own swing, worst edge over the pattern) and the energy per bit
from vdd over the compared bits. The swing, the delay to dout and the bit
errors are reported beside them.

## 3. Ranked lists

Main effects are the mean at the high level less the mean at the low level.
ME and SME are Lenth's margin of error and simultaneous margin of error at
95 %, over the 23 contrasts of the folded design.

### 3.1 MJ hand point (run screen_mj)

| Rank | Delay | Effect ps | Energy | Effect pJ |
|------|-------|-----------|--------|-----------|
| 1 | corner | −114.9 (> SME) | supply | +0.0393 (> SME) |
| 2 | supply | −113.1 (> SME) | corner | +0.0202 (> ME) |
| 3 | thickness | +9.8 | temperature | +0.0159 (> ME) |
| 4 | spacing | −9.7 | spacing | −0.0053 |
| 5 | temperature | −5.6 | thickness | +0.0051 |
| 6 | mismatch | +3.2 | mismatch | −0.0015 |
| 7 | width | −2.2 | width | +0.0008 |
| PSE | | 8.76 | | 0.00475 |
| ME / SME | | 20.35 / 39.41 | | 0.01105 / 0.02139 |

![Effects of the MJ screen](screen_mj_effects.png)

### 3.2 DDC of the first link (run screen_ddc)

| Rank | Delay | Effect ps | Energy | Effect pJ |
|------|-------|-----------|--------|-----------|
| 1 | supply | −51.6 (> SME) | supply | +0.0363 (> SME) |
| 2 | corner | −42.1 (> SME) | corner | +0.0216 (> SME) |
| 3 | temperature | +29.5 (> SME) | temperature | +0.0177 (> SME) |
| 4 | spacing | −17.8 (> ME) | thickness | +0.0039 (> ME) |
| 5 | thickness | +12.0 | spacing | −0.0038 (> ME) |
| 6 | width | −4.2 | mismatch | −0.0012 |
| 7 | mismatch | −3.0 | width | +0.0006 |
| PSE | | 6.04 | | 0.00102 |
| ME / SME | | 14.04 / 27.20 | | 0.00236 / 0.00457 |

![Effects of the DDC screen](screen_ddc_effects.png)

### 3.3 Top factor against a direct pair

For each response the top-ranked factor was moved alone between its two
levels with every other factor at its centre. The check agrees when the
direct difference has the screen's sign and lies within 30 % of its effect.

| Run | Response | Factor | Screen effect | Direct pair | Ratio | Result |
|-----|----------|--------|---------------|-------------|-------|--------|
| screen_mj | delay | corner | −114.9 ps | 287.6 → 179.4 ps, −108.2 ps | 0.942 | agrees |
| screen_mj | energy | supply | +0.0393 pJ | 0.0516 → 0.0858 pJ, +0.0342 pJ | 0.871 | agrees |
| screen_ddc | delay | supply | −51.6 ps | 233.2 → 183.4 ps, −49.8 ps | 0.965 | agrees |
| screen_ddc | energy | supply | +0.0363 pJ | 0.0401 → 0.0750 pJ, +0.0349 pJ | 0.962 | agrees |

All four checks agree; no miss.

## 4. Against the thesis

The copy of the thesis in the project's references holds its abstract and its
first two chapters; its Chapter 5, with the screen's figure and the ranking's
magnitudes, is not in it. The comparison below is therefore with the list of
names in the abstract only, and its own drivers (nLVSD, mLVSD) were not
screened here.

| Thesis parameter | Here | Agrees? |
|------------------|------|---------|
| Vdd | supply: rank 1 or 2 in all four lists, above SME in all four | yes |
| tox, Vth | corner (moves toxo and dphibo together): rank 1 or 2 in all four lists, above SME in three and above ME in the fourth | yes, as one factor; the screen cannot part tox from Vth |
| spacing (s) | DDC: rank 4 for delay (−17.8 ps) and 5 for energy, both above ME; MJ: rank 4 for both, below ME | in part: significant for the DDC only |
| width (w) | last or next to last in all four lists, below ME | no |
| thickness (t) | DDC: rank 4 for energy (above ME), 5 for delay; MJ: rank 3 for delay, 5 for energy, below ME | in part: significant for the DDC's energy only |
| (none) | temperature: DDC rank 3 above SME for both; MJ energy rank 3 above ME | not in the thesis's list |
| (none) | mismatch: below ME in all four lists | not in the thesis's list |

Why width and thickness differ from the thesis. The wire's delay here is set
mostly by its capacitance against the driver's output resistance, not by the
wire's own resistance: 84 % of the wire's capacitance is sidewall coupling to
the grounded shields 1 µm away. Width moves R by 10 % but C by only 0.6 %
(the area term is 12 fF of 190 fF), so it barely moves the delay (−2.2 ps
for MJ, −4.2 ps for the DDC). Thickness moves R by the same 10 % as width and the sidewall C by 8.4 %,
and the screen finds that a thicker wire is slower (+9.8 ps for MJ, +12.0 ps
for the DDC): the C term wins. Spacing moves only C (−7 %/+9 %) and is the strongest wire factor. In a
wire whose own resistance set most of the delay, width and thickness would
act through R and a thicker wire would be faster; the thesis's wires and
drivers are not in the project's copy, so which held there is not known here.

## 5. Observations

- **The DDC collapses in three runs.** Runs 7, 10 and 24 of screen_ddc (1.08
  V, ss, −40 °C) have a swing of 0.05 to 0.06 V and lose 82 to 86 of the
  compared bits; the MJ point does not collapse in any run (least swing 0.354
  V, run 2). Both responses are still defined there, as finding 4 requires,
  and the screen goes on.
- **The wire delay reads short in a collapsed run.** The delay to the wire's
  own mid-swing is 215 to 230 ps in those three runs, against a mean of 206 ps over
  the DDC's 24 runs, because a 50 mV swing reaches its own middle early. The
  response does not see the collapse, so it understates the DDC's slow
  corner; the delay to dout there is about 24.8 ns and the bit errors are
  reported beside it. The DDC's temperature effect (+29.5 ps, hot slower) is
  likely inflated by this, since the three collapsed runs are cold; no run
  here separates the two.
- **Interactions are large in the MJ screen.** The fold-by-column contrasts,
  which carry aliased two-factor interactions, reach 26.7 ps (fold x spacing)
  and 24.1 ps (fold x mismatch) for delay and 0.0148 pJ (fold x mismatch) for
  energy, all above ME. They raise Lenth's pseudo standard error, which
  assumes most contrasts are noise, so that the MJ's corner and temperature
  effects on energy stand above ME but not above SME.
- **Mismatch is one sample.** The mismatch factor compares the mean models
  with one draw of seed 1. Its effect is that draw's shift, not a spread, and
  another seed gives another effect; the mismatch rows of the specification
  are judged by the sign-off run's samples, not by this screen.

## 6. What was run and what was not

- `misa-swing screen --sizes design/mj_hand.toml --name screen_mj --jobs 4`
  and `misa-swing screen --sizes design/sizes.toml --name screen_ddc --jobs 4`
  at commit 3af9268, side by side on 8 cores: 28 decks in 1841 s of CPU (MJ,
  two direct pairs) and 26 decks in 969 s of CPU (DDC, one direct pair shared
  by both responses). Both exited with 0.
- The screen was not run on the own drivers `grd` or `grd_kick`, and not at
  the search corners' wire variants (every run uses the typical wire).
- `tests/test_screen.py` holds the design, the effects, the ranking, Lenth's
  margins, the direct-pair limit, the wire factors and the response checks to
  the cases listed in the design review's row for finding 4, and runs rows 1
  and 13 of the MJ screen twice with seed 1 and once with seed 2.
