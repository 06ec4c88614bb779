BLOCK := kuwen_pga
ROOT  := ../..
include $(ROOT)/make/block.mk
