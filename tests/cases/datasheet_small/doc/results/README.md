# Recorded sign-off tables

Run: the small case's run
