# Test misses

This page lists every test case that fails and stays in the suite, with its reason. A listed miss doesn't fail CI.

| Test | What it shows | Why it is not mended yet |
|---|---|---|

No test case fails now.
