# CULMEN

CULMEN is a transistor-level analog IP on SKY130 at 1.8 V: the channel-select lowpass of
the I path of a cellular direct-conversion receiver. It is a fourth-order Chebyshev
(0.5 dB ripple) active-RC filter with a -3 dB cutoff of 1.00 MHz, built from two fully
differential Tow-Thomas biquads whose R and C are predistorted for amplifiers running at
alpha = GBP/|p| = 10 (biquad 2). Each biquad has a 4-bit binary MIM trim bank (the OTAs'
Miller banks follow the same word, so GBP tracks the trimmed RC), the amplifiers' input
pairs are biased from a constant-gm core so their gm tracks 1/R, and a mux with two
flipped-voltage-follower pad buffers brings either biquad's output to test pads for the
production trim. The specification and its locked rows are in `signoff/culmen.limits.toml`
(an equal copy of the project's locked limits).

```
             t1_3..t1_0                       t2_3..t2_0
                 |                                |
 vinp ---+  +----v-------------+     +------------v-----+
 vinn ---+->| culmen_bq1       |-m1->| culmen_bq2       |-+--> voutp/voutn (ADC, 2 pF/side)
         |  | 0.546 MHz, Q 0.71|  |  | 0.943 MHz, Q 2.94| |
 vcm ----+  | 2 x culmen_ota   |  |  | 2 x culmen_ota   | |
            +------------------+  |  +------------------+ |
                                  +---------+   +---------+
                                        +---v---v---+     tsel, ten
                                        | culmen_tmux|<----
                                        +-----+------+
                                     2 x culmen_fvf (20 pF pads) --> tpp, tpn
 iref 10 uA --> culmen_bias: fixed 10 uA copies (ib*, ibuf*) and a constant-gm core (ibg*)
```

| Cell (cells/) | What it is |
|---|---|
| `culmen` | the whole filter (top level) |
| `culmen_bq1`, `culmen_bq2` | Tow-Thomas biquads; R and C written by `design/predistort.py` |
| `culmen_ota` | two-stage Miller OTA, lvt NMOS pair, resistive-sense CMFB on the output stage, Miller bank |
| `culmen_trimbank` | 4-bit binary MIM bank with native-NMOS switches |
| `culmen_bias` | 10 uA mirror tree and constant-gm core with its start-up |
| `culmen_tmux` | test mux (native-NMOS switches and their logic) |
| `culmen_fvf` | flipped-voltage-follower pad buffer |

## Results

RESULTS_TABLE

## Use

    make          # solve R and C into the biquads, run the main benches at tt, print the rows
    make test     # unit tests (pytest), then `signoff run` on each configuration in signoff/

`make test` is what CI runs (`.ci/run`, which installs numpy and pytest first and prints
the open items). Longer runs: `make corners` (main benches at every corner), `make blocks`
(block benches at every corner), `make noise-table` (per-contributor noise at ss_cold,
125 C, into docs/).

The project needs `signoff`, the sign-off tool installed on its machines, and ngspice.
`signoff run` ends with its verdict on its last line; only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, which CI prints: rows not yet met and parts not yet built.

## Files

`cells/` the SPICE subcircuits, one block a file · `benches/` ngspice decks, the command
benches (`filter.py`, `stability.py`, `startup.py`) and the measurement code (`meas.py`,
`post.py`) · `design/predistort.py` the predistortion solver · `signoff/` the sign-off
configuration, the locked limits and the open items · `tests/` pytest, planted faults
(`tests/faults/`) · `docs/` the review table (`review.md`), design failures
(`failures.md`) and the noise table.

Reference: the predistortion and the GBP-tracking bias follow R. M. Blattmann,
*Multi-Standard CMOS Baseband Filters for Wireless Communication Receiver*, doctoral
thesis, ETH Zurich, 2016: section 4.3 (filter predistortion), 4.7.2 (amplifier
programmability: GBP from a constant-gm bias), 5.2.1 (architecture and design) and
appendix C.1 (a predistorted pole exists only for alpha > K1).
