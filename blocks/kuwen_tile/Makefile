BLOCK := kuwen_tile
ROOT  := ../..
include $(ROOT)/make/block.mk
