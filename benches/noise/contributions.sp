* noise contributions: the noise bench's circuit, each device's output noise and the pin-to-pin gain at 2 MHz

* The test runs the noise bench's stand-in step ahead of this block
.control
set num_threads=1

* GAIN FROM THE INPUT PINS
* Taken at the pins rather than from vid, so that a wrong input scale in the bench shows.
ac lin 1 2e6 2e6
let pin_gain = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
print pin_gain

* ONE SUMMARY OF EVERY NOISE SOURCE
noise v(outp, outn) vid lin 1 2e6 2e6 1
print all
.endc
.end
