"""kuwen_envdet planted faults (filled below)."""


def faults():
    return []
