BLOCK := kuwen_agc
ROOT  := ../..
include $(ROOT)/make/block.mk
