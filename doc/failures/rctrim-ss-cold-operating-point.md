# rctrim operating point at ss_cold

Once rctrim took its code from the production trim, the clean-clone CI run of commit ad0f355 lost
the rc_trim and rc_before_trim rows at ss_cold. The bench's corner sweep solves an operating point
for each ac run, and at -40 C and 3.0 V one of them (code 6, the trim's pick) failed gmin and source
stepping and fell back to a transient operating point, which the project's runner refuses.

The sweep now solves code 15's operating point first, in a deck of its own, and starts every later
operating point from it with .nodeset, as the block parameter runs already did. The rctrim bench
then gave 2.57% at ss_cold at code 6 (signoff sim of rctrim at ss_cold on the committed fix).
