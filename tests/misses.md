# Expected failures

None yet.
