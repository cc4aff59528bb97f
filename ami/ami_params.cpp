// ami_params.cpp: the IBIS-AMI parameter string read into a tree (see ami_params.h).
//
// Iterative, with a stack of the open branches and a depth limit: a string of any length or
// nesting costs no call-stack depth (a recursive reader overflows its stack on a few hundred
// thousand nested '('), and a tree deeper than MAX_DEPTH is refused before it is built, so that
// the tree's own (recursive) destructor never meets a deep tree either.
#include "ami_params.h"

#include <cctype>
#include <cstddef>
#include <cstring>
#include <string>
#include <vector>

#include "ami_model.h"

namespace ami {

namespace {

constexpr size_t MAX_DEPTH = 16;        // branches open at once: an IBIS-AMI tree is the root, its
                                        // parameters and a few levels of subparameters
constexpr size_t QUOTE_MAX_CHARS = 60;  // of the input quoted in a message

std::string quote(const char *s, size_t n) {
    std::string q(s, n < QUOTE_MAX_CHARS ? n : QUOTE_MAX_CHARS);
    return "'" + q + (n > QUOTE_MAX_CHARS ? "...'" : "'");
}

bool space(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

struct Reader {
    const char *s;
    size_t i = 0;

    void skip() {
        while (s[i] && space(s[i])) ++i;
    }
    [[noreturn]] void garbled(const std::string &what) const {
        throw Refusal("the parameter string is garbled: " + what);
    }
    // A plain word (up to a space or parenthesis) or a "quoted string" (its quotes removed).
    std::string atom() {
        skip();
        std::string out;
        if (s[i] == '"') {
            const size_t start = i++;
            while (s[i] && s[i] != '"') out += s[i++];
            if (s[i] != '"') garbled("an unterminated string from character " + std::to_string(start));
            ++i;
            return out;
        }
        while (s[i] && !space(s[i]) && s[i] != '(' && s[i] != ')') out += s[i++];
        if (out.empty()) garbled("a name or value expected at character " + std::to_string(i));
        return out;
    }
};

}  // namespace

ParamNode parse_param_tree(const char *text) {
    if (!text) throw Refusal("no parameter string");
    Reader r{text};
    ParamNode root;
    std::vector<ParamNode *> open;       // the branches opened and not yet closed, root first
    r.skip();
    if (text[r.i] != '(') r.garbled("'(' expected at character " + std::to_string(r.i));
    ++r.i;
    root.name = r.atom();
    open.push_back(&root);
    // Each step adds to the innermost open branch only, so a pointer in `open` never moves: a
    // branch's children vector grows only while that branch is the innermost one.
    while (!open.empty()) {
        r.skip();
        const char c = text[r.i];
        if (c == ')') {
            ++r.i;
            open.pop_back();
        } else if (c == '\0') {
            r.garbled("the string ends inside (" + open.back()->name);
        } else if (c == '(') {
            if (open.size() >= MAX_DEPTH)
                r.garbled("branches nested deeper than " + std::to_string(MAX_DEPTH) + " at character " +
                          std::to_string(r.i));
            ++r.i;
            open.back()->children.emplace_back();
            ParamNode *child = &open.back()->children.back();
            child->name = r.atom();
            open.push_back(child);
        } else {
            open.back()->atoms.push_back(r.atom());
        }
    }
    r.skip();
    if (text[r.i]) throw Refusal("text after the parameter tree: " + quote(text + r.i, std::strlen(text + r.i)));
    return root;
}

}  // namespace ami
