# Writing the raw file into the run folder

A bench deck that wrote its waveforms with `write $SIGNOFF_DIR/out.raw v(vbb)` inside `.control` was voided. ngspice reads `$SIGNOFF_DIR` as one of its own variables, not as an environment variable, and stops with "SIGNOFF_DIR: no such variable".

ngspice runs in the run folder, so the deck writes a bare file name (`write out.raw v(vbb)`). The post script starts in the project root through bash, where `$SIGNOFF_DIR` is expanded, so it is given the full path:

    post = "python3 tools/window.py --raw $SIGNOFF_DIR/out.raw --mean vbb:3u:8u --name vbb_mean_v"

Several post commands can be joined with `&&` in one `post` line. Each post script exits non-zero without printing a figure when it cannot make one, and bash then stops the line.
