Mismatch and the null
=====================

A partial record. The full ``make mismatch-null`` (scripts/mismatch_null.py, 8
samples of null_pos and null_neg at tt and ss_cold) has not finished a run yet.
The table below comes from one run of the same configuration copy,
``signoff sim build/mismatch/mismatch.toml null_pos --corner tt --samples 7``.
It covers null_pos at tt, whole channel with the core extracted, as the nominal
run and 7 fixed-seed mismatch samples. null_neg and ss_cold were not run.

========= ======= ========= ============== ======
Bench     Corner  Sample    Residual (fF)  Code
========= ======= ========= ============== ======
null_pos  tt      nominal   -0.0316        49
null_pos  tt      1         -0.0397        49
null_pos  tt      2         -0.0221        49
null_pos  tt      3         -0.0486        49
null_pos  tt      4         -0.0069        49
null_pos  tt      5         -0.0460        49
null_pos  tt      6         +0.0109        49
null_pos  tt      7         +0.0345        48
========= ======= ========= ============== ======

Every sample lies within 0.1 fF. signoff sim judged the row ``mismatch_null_pos``
as met, with 7 values from -0.0486 to +0.0345 fF.
