# ibacs: measurement code of the IBACS track-and-hold

Post-processing for the ngspice benches (numpy only, Python 3.11). Each
command-line entry point prints its figures as `name = number` lines on
stdout (plain floats, SI units as the name says), diagnostics on stderr,
and on any bad input one `error: ...` line on stderr, no figure, and a
non-zero exit (2 for bad input, 3 for an internal failure). A figure that
is not finite is an error, never printed.

Waveforms are ngspice `wrdata` files written after `set wr_singlescale`
and `set wr_vecnames` (`wave.read`); names match case-insensitively, and
`ck` also matches a column written `v(ck)`.

| module | command | figures |
|---|---|---|
| `record` | `python3 -m ibacs.record WAVE --fin F --fs 1e9 --settle T --nsamples 128 --read-delay 1.5e-9 --amp-in 0.2 [--full-scale V]` | `sfdr_dbc`, `sndr_db`, `hd3_dbc`, `max_err_lsb`, `gain`, `offset_mv`, `branch_gain_<k>`, `branch_gain_dev_pct`, `branch_offset_mv_max`, `branch_offset_spread_mv`, `window_gap_ps`, `close_track_ps` |
| `bw` | `python3 -m ibacs.bw WAVE --fs 1e9 --tones f0,f1,... --settle T --nsamples 32 --read-delay D` | `f3db_ghz`, `amp_<i>`, `droop_db_<i>` |
| `gain` | `python3 -m ibacs.gain FILE [--ref REF] [--dv DV]` | `branch_gain_<k>`, `gain_dev_pct`, `gain_drift_pct` (with `--ref`) |
| `skew` | `python3 -m ibacs.skew WAVE --branch K --settle T` | `off_skew_ps_min`, `off_skew_ps_max`, `off_skew_ps_absmax` |
| `stress` | `python3 -m ibacs.stress controls NETLIST... --top LINE --include OUT.inc --devices OUT.list` | `devices` |
| `stress` | `python3 -m ibacs.stress scan LOG --devices OUT.list` | `vmax_v` |

Library functions: `edges.crossings`, `edges.mid`, `edges.skew`;
`spectrum.sine_fit`, `sfdr_dbc`, `sndr_db`, `hd3_dbc`, `max_err_lsb`;
`gain.branch_gains`, `dev_pct`, `drift_pct`; `stress.flatten`,
`stress.controls`. Each module's comments give its definitions: which
edge, which sample, which fit, and what is an error.

## Record columns

`ck` (Rank-1 clock, samples on its fall), `ph0..ph3` (branch phases; OUTk
is held from PHk's fall), `out0p out0n ... out3p out3n`, `g0..g3` (branch
cascode gates, high = on), `gl0..gl3` (branch load gates, low = on), `r1c`
(Rank-1 sample cascode gate, high = track), `r1l` (Rank-1 load gate, low =
track).

## Stress scan in a bench

    python3 -m ibacs.stress controls cells/top.spice --top "xdut vdd 0 inp inn ... ibacs_top" \
        --include stress.inc --devices stress.list
    # bench: .include stress.inc after the .control block that runs the transient
    python3 -m ibacs.stress scan run.log --devices stress.list

The include holds `.save` lines for exactly the device nodes (the bench
saves its own vectors too) and a `.control` block that echoes
`ibacs_stress <device> <gs|gd|ds> <max>` for every device; no waveform
file is written. Node names follow ngspice (`xdut.x1.net`, ports resolve
to the parent's net, `0`, `gnd` and `.global` nets bare); the test
`tests/test_stress.py::test_ngspice_resolves_every_node` runs the
generated lines in ngspice with the kit models on a two-level netlist with
a kit standard cell. Only `sg13_lv_nmos` and `sg13_lv_pmos` are scanned;
other kit devices are counted on stderr as not scanned; an instance of a
subcircuit that is neither in the netlist text nor a kit device is an
error. The netlist scanned must be the one simulated: run `controls` on
the extracted netlist for an extracted run, since extraction renames
inner nets and ngspice voids a run with an unknown vector.

## Tests

    python3 -m pytest -q tests

The stress test that runs ngspice needs `ngspice` on PATH and the kit
under `$PDK_ROOT`; without them it fails, it does not skip.
