BLOCK := kuwen_envdet
ROOT  := ../..
include $(ROOT)/make/block.mk
