Search levels: unknown outputs that were known
==============================================

Once ``benches/search_levels.sv`` gained its re-tracks, every run stopped at the first falling
clock edge of the first re-track with "unknown output", while the message printed every output
as 0 or 1. The check was ``$isunknown`` of an inline concatenation of the outputs. In Icarus 13
that result is wrong at times: a six-bit concatenation of known variables in a small test module
reads as unknown every time, and in the harness it read correctly until the re-track task had
run. An unrelated debug line added to the reset test made the same kind of check fire 21 times
on known outputs.

The harness now puts the outputs on one wire and checks ``$isunknown`` of that wire, which reads
correctly through the whole run, and an x forced onto ``det_en`` during a re-track is caught.
