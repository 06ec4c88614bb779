BLOCK := kuwen_comp
ROOT  := ../..
include $(ROOT)/make/block.mk
