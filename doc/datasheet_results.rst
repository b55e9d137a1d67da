.. Placeholder, hand-written: make datasheet (scripts/datasheet.py) replaces this file with the figures of a sign-off run.

No sign-off run has been tabulated yet, so this version of the datasheet carries no figures.
