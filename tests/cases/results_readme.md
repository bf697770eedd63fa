# made-up IP

Text ahead of the table.

<!-- results: begin, written by tools/results_table.py -->

A table of an older run.

<!-- results: end -->

Text after the table.
