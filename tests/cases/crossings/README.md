# Crossing table cases

`lane_ran/figures.log` is the whole figures log of a signoff sim run of the lane bench at ss, kept as
it was written. The commit of that run was not recorded. Its notes carry the model's wording of
that time.

`lane_no_operating_point/figures.log` was written for the test. Its one line has the form of the
lane bench's error when ngspice finds no operating point, with the deck name of that time
(the model's step deck was then `steps.sp`).

`sim.txt` and `status` in each case hold the signoff sim command and its exit status as the
crossings target writes them.
