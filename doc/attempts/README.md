# Attempts on unmet rows

One file a row. Each attempt gives what was tried, the figure it gave, the run
or deck that made it, and why it fell short. A row is printed as unmet with its
best figure until a design meets it; three recorded attempts and an analysis
are needed before a row may be called out of reach.
