# Design failures and their fixes

Each entry: what failed, in which run, the cause and the fix. Newest last.

