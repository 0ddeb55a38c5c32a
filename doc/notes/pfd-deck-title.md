# PFD deck: run refused for its own title

The first short PFD deck was titled "... at zero phase error ...". ngspice echoes the title as `Circuit: ...`, and the fault check of `measure.run_ngspice` reads any log line that holds "error" as a failed run, so the blocks run at ss stopped at the PFD with a correct log. The title now says "with both inputs in phase". A deck's title and echo lines must not hold the word.
