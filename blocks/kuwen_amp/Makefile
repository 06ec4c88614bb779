BLOCK := kuwen_amp
ROOT  := ../..
include $(ROOT)/make/block.mk
