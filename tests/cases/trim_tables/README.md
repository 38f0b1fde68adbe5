# Measured trim tables

Each file holds one mismatch sample's offset at every trim code (`code offset_mv`),
as the trim bench's post script writes it into its run folder (trim_table.txt).
The 80 files were copied unchanged from the run folders of

    signoff sim signoff/cavsd2.toml trim --corner ss_cold,ss_hot --samples 40 -j 8 --out /tmp/trim40b

on the tree of commit 0ef0b42 (the trim DAC with 52 um2 units), with the extracted core of
`make extracted`, seeds 1 to 40 at each corner, so they are the same samples
that the trim rows draw in `signoff run`. The calibration bench feeds them to the
FSM around the model.
