# Sample-trim cases

The `op_*.txt` files are excerpts of the run log that `test_reset_without_the_seed_option_draws_anew` in
tests/test_sample_trim.py wrote on the section's schematic netlist with ngspice-45. `op_good.txt` is the excerpt as
ngspice printed it, and each other file differs from it in one line.

| File | Change from op_good.txt |
|---|---|
| op_missing_node.txt | the line of back_x2_pg is dropped |
| op_garbled.txt | the exponent of back_v1 is cut off |
| op_nan.txt | back_x1_d1 reads nan |
| op_repeated.txt | back_vos is printed twice |

`reset_search.sp` trims with `alterparam` and `reset`, which the scan of the benches must flag. `reset_in_words.sp`
names reset only in a comment, an echo and a vector name, which the scan must pass.
