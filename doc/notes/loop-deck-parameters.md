# Loop run refused its deck after the trim became a bench parameter

The first 2 ps loop run at tt for the time-step comparison stopped after its alignment run with "loop.sp: no value given for t4". The pump trim bits of loop.sp had become bench parameters (t4 to t0, so that the pump code that the model uses is set in one place) while the run was between its alignment and loop runs, and the bench renders the deck afresh for each run, so the loop run met the new deck with the old parameter list. The loop run was repeated from the saved alignment data with the new bench script. Decks are now left unchanged while a run that renders them is under way.
