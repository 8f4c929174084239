# Design failures

Each failure met while designing Mekora: what was seen, its cause, and the fix. Newest last.

