# Routed block, filled in with the platform
.PHONY: block
block:
