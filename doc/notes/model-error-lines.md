# ngspice error lines were not caught by the model bench

ngspice exits with 0 when a control-section command fails, so the model bench also searches each log for a line that starts with "Error". The first version wrote that search as `^(?:Error|ERROR)\b`, and in a Tcl regular expression `\b` is a backspace, not a word boundary. The search therefore matched nothing. A test that evaluated db() of zero showed it: ngspice printed "Error: argument out of range for db" and the run was taken as good.

The search is now `^error\y` without case, `\y` being Tcl's word boundary. It lives in one place (benches/post/ngspice.tcl), which the model bench, the register and model run and the TGC record share, and the test "an ngspice error in the log fails the run" in tests/model.test keeps it. A failed `let` keeps the old value, which the next echo would print under a new name, so the search matters. The logs of the model runs made before the repair (tt, ff_cold, ss_hot_low and the fault run at tt) were searched again and hold no error line.
