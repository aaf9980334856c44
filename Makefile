all: rtl

include rtl/rtl.mk
