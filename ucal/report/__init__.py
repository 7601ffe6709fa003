"""Reports of the release, each from the build that made it."""
