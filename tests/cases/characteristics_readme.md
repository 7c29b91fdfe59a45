# Saitrak

## Results

Intro.

<!-- results: typed out by flow/characteristics.tcl (make characteristics) from the last signoff run of signoff/saitrak.toml; edit the script, not this table -->
| old |
<!-- end of results -->

After.
