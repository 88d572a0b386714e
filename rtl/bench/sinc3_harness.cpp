#include <cstdio>
#include <cstdlib>

#include "Vsinc3_decimator.h"
#include "verilated.h"

// Reads one character a clock cycle (0, 1, or r for a cycle under reset) and
// prints "EDGE WORD" for every rising edge after which valid is high.
int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: %s EDGES\n", argv[0]);
        return 2;
    }
    std::FILE* edges = std::fopen(argv[1], "r");
    if (!edges) {
        std::perror(argv[1]);
        return 2;
    }

    VerilatedContext context;
    Vsinc3_decimator decimator{&context};
    decimator.clock = 0;
    decimator.reset_n = 1;
    decimator.modulator_bit = 0;
    decimator.eval();

    long edge = 0;
    int symbol;
    while ((symbol = std::fgetc(edges)) != EOF) {
        if (symbol == '\n') continue;
        if (symbol != '0' && symbol != '1' && symbol != 'r') {
            std::fprintf(stderr, "%s: symbol %ld is '%c'\n", argv[1], edge, symbol);
            return 2;
        }

        // reset is asserted and released while the clock is low
        decimator.clock = 0;
        decimator.reset_n = symbol != 'r';
        decimator.modulator_bit = symbol == 'r' ? edge & 1 : symbol == '1';
        decimator.eval();

        decimator.clock = 1;
        decimator.eval();
        if (decimator.valid) {
            long word = decimator.word & 0xfffff;
            if (word & 0x80000) word -= 0x100000;
            std::printf("%ld %ld\n", edge, word);
        }
        edge++;
    }
    std::fclose(edges);
    decimator.final();
    std::printf("edges %ld\n", edge);
    return 0;
}
