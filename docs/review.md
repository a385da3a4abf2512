# Design review table

The design review of the plan (held on the architecture before any circuit was drawn) found ten
faults, R1 to R10; a second review of the plan added two cases (S1, S2). Each row names the
bench or test that shows the fix and today's figure, with the run that made it, or says why it
is still open. "schematic": transistor netlists as written in cells/, no layout yet.

| # | finding | bench or test | today's figure | state |
|---|---|---|---|---|
