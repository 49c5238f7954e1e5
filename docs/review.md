# nashrx review table

Each finding of the design review of the plan (D1-D10 and its two noted items) and each case of
the second review of the plan, with the bench or run that shows it and its status now. A status
names what was run; "open" means not shown yet.

REVIEW_TABLE
