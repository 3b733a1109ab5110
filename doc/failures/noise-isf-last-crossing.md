# ISF run stopped on the last kick's crossings

The first ISF run at ss with six cycles between kicks stopped with "a crossing moved by more than an
eighth of a period". The kicks had advanced the kicked ring by about 50 mrad in all, so its record held one
crossing of ck0 - ck180 more than the reference's at the very end. The last kick's read window ran to the
kicked run's last crossing, and that crossing was paired with a reference crossing half a period away.

Fix: the last window now ends a quarter period after the earlier of the two runs' last crossings, and a test
adds such an extra crossing to the synthetic kicked run.
