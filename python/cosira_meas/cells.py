"""The drawn cells: the six blocks and the core that places them."""

BLOCKS = ("cosira_gm", "cosira_quad", "cosira_lobuf", "cosira_load", "cosira_cmfb", "cosira_bias")
CORE = "cosira_core"
DRAWN = (*BLOCKS, CORE)
