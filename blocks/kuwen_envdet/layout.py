"""placeholder"""
CELL = "kuwen_envdet"
