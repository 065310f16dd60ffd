# Test inputs

Test inputs that the project writes itself are kept here.

| File | Written by |
|---|---|
| stage/sta_tt.txt | OpenSTA's report that `stage::sta` in `benches/stage.tcl` writes at tt, on the routed block of `make block` at commit 5572967 (`signoff sim` of the stage bench) |
