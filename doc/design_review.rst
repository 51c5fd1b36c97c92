Design review record
====================

The plan was reviewed against the specification before design work, by working concrete cases through it at the worst corner with real loads. A second reading of the plan added five cases (C1 to C5). Each finding below has its failing case, its severity, the fix in the circuit or the reason for none, and the bench or run that covers it with its result now.

Results are from the sign-off run ``signoff run signoff/track_hold.toml`` of 2026-12-24 on the schematic netlists, unless a row names another run. "Not run yet" means that nothing in the project covers the case so far.

Plan review
-----------

REVIEW_TABLE

Second reading
--------------

SECOND_TABLE

Review of the changed plan
--------------------------

The plan was changed to park the test capacitors at ``vcm`` in normal mode, to make the early switch, the ties and the hold switch lvt, to stiffen the ``vcm`` divider to 5 kohm a side, and to add a fifth corner (ss_hot_rc_low). A reviewer who had only the specification and the changed plan worked the cases below. One small DC circuit was simulated at ss_cold and ff_hot to size the lvt switches and the park device (found no fault), and the rest was worked by hand.

CHANGE_TABLE
