# A loss of lock relocked on two periods

A run of 24 decisions of one sign used to slew the tap toward the decisions until the first decision of the other sign, and tracking resumed there. The slew had no period check, so after a large reference step it stopped at whichever transition it met first, which was often on the second period. A preset that carried k had the same problem the other way: it tracked with hand-offs and could not leave its band.

Case 19 of the logic bench (model, reference steps while locked on the tt, ss and ff tables) was run on the RTL before the change (commit b7bb50a) with the bench of this change. The 3.0 to 4.6 GHz step relocked at 435.2 ps (two periods) at tt, the 3.0 to 5.0 GHz step at 399.6 ps at tt and 400.4 ps at ff, and 10 of the 12 steps never restarted the search. The design review reported the same at tt (R30), with a second cause: lock cleared about 16 updates before the 24th decision of one sign, so a restart limited to the locked state never fired (R38).

The slew is gone. 24 decisions of one sign while tracking, locked or not, raise lol and restart the search from band 0 tap 0. The count runs on through hand-offs. With the change all 12 steps restarted once and relocked on the period a cold start finds, 146 to 243 updates after the step, against 42 to 243 with the slew.
