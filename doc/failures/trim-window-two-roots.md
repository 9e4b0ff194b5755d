# Trim window with two roots

The production trim first compared the mean density between 20 and 100 kHz, relative to the tone,
with a nominal table. With block parameters measured at the ss process (RC 1.23 of design at code
15), it chose code 15 against the RC-nearest code 5.

The mean over the window has a minimum against RC at each code: near 0.93 of design at code 6,
1.00 at code 10 and 1.08 at codes 15 and 16. A slow part therefore meets each code's nominal
twice. Its coarse distances changed sign between codes 5 and 6 and again between 15 and 16, and
the fine pass gave +0.09 dB at code 15 against -0.12 dB at code 5, so the search took the far root.

The window is now read in four bands of 20 kHz, and the distance is the root mean square of the
band differences. At code 15 the slow part's bands lie +0.63, +0.50, +0.73 and +0.79 dB and at code
16 +0.48 to -0.39 dB from their nominals (0.47 to 0.58 dB rms), against 0.13 to 0.19 dB rms at codes
5 and 6, because the bands tilt against RC in different ways. The same parameters then chose code
6 against the RC-nearest 5, and the tt and ff processes their RC-nearest codes (note Production
trim).

## Runs

The figures above come from `make trim CORNER=ss` on the model with the ss process's block
parameters, on the single-window search of commit 793a554 and on the four-band search of commit
140c71a. Both runs predate the drawn integ1 with 1.2 um channel tracks (commit 9213618), the
committed nominal table of the present blocks and the cheaper search with three codes in its fine
pass, so their distances are superseded. The mechanism stands. The codes that the present search
picks at each corner are in the nosdmtrim datasheet, section Trim.

