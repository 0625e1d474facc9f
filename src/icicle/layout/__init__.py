"""Layout generators built on klayout.db: kit technology facts (tech), primitives."""
