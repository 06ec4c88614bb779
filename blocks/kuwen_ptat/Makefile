BLOCK := kuwen_ptat
ROOT  := ../..
include $(ROOT)/make/block.mk
