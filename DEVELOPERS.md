# IBACS house style

## 1. Sources

Every source file carries one ruled banner with the file's name and a description of fewer than
ten words. A SPICE deck keeps its title line first, a script its shebang. The banner is followed
by the code, never by a summary of ports, timing, options or steps.

```
*-------------------------------------------------------------------------------------------
* ibacs_servo.sp            Replica-gain servo, one a rank
*-------------------------------------------------------------------------------------------
```

Major sections get ruled titles (`*---- tail and input pair ----`, `#---- phase logic ----`,
`// ---- windows ----`). Values are aligned in columns, one device a line, and every sized
device carries the reason for its size beside it (`$ 20 uA`, `$ gm*R about 0.8`).

Most comments are bare labels of two to five words with no period. A plain sentence or two is
kept for what an experienced engineer would not expect: a hazard, a workaround, a timing
exception or an unusual value, giving the action first and then the reason. A comment never
refers the reader to the specification or the plan.

New names use whole words (`trim_step`, `window`, `settle`). Loop indices, device and node names
of a schematic (`XMc01`, `TAILA`) and the field's standard abbreviations (`gm`, `vdd`, `hd3`) are
fine.

## 2. Documents

Documents read as a datasheet. Sections are numbered, each table is introduced by a sentence,
and ports, registers and results go in tables. They begin with the design, not with an outline,
and cover normal operation before special cases. A number that verification needs is given once.
Every figure names the run that made it and says whether it comes from the model, the schematic
or the extracted layout. Documents are cited by title and section.

## 3. Failures and review

A design failure gets a short note in `doc/failures.md` (its symptom, cause, fix and the run that
shows it), and a row still unmet keeps its attempts there. Review findings and the test or run
that covers each are in `doc/design_review.rst`. Open items stand in `signoff/pending`.
