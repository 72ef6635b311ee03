set region {rows two bits 16}
